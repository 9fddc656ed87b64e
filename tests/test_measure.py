import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lubtick import measure

CASES = Path(__file__).parent / "cases"


def run_case(folder, deck_name, raw_name, **params):
    """Run a synthetic deck of tests/cases with some parameters changed and return its raw file."""
    deck = (CASES / deck_name).read_text()
    changes = "".join(f".param {name}={value}\n" for name, value in params.items())
    deck = deck.replace(".control", changes + ".control", 1)
    (folder / deck_name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / raw_name


def synthetic_raw(folder, **params):
    return run_case(folder, "synthetic_clock.sp", "clock.raw", **params)


@pytest.fixture(scope="module")
def clean_raw(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    return synthetic_raw(tmp_path_factory.mktemp("clean"))


def figures_of(raw):
    figures, notes = measure.clock_figures(measure.read_raw(raw, measure.CLOCK_TRACES))
    return figures, notes


# KNOWN ANSWER
def test_synthetic_clock_is_recovered(clean_raw):
    figures, notes = figures_of(clean_raw)
    assert figures["freq_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.5)
    assert figures["ready_us"] == pytest.approx(11.0705 - 2.0025, abs=0.01)
    assert figures["ready_error_pct"] < 0.1
    assert not any("por_n to READY" in note for note in notes)


def test_short_high_phases_are_violations(clean_raw):
    figures, notes = figures_of(clean_raw)
    assert figures["violations"] >= 30
    assert all("high phase" in note for note in notes)


# SWAPPED EDGES
def test_swapped_clock_edges_are_caught(tmp_path):
    figures, notes = figures_of(synthetic_raw(tmp_path, clk_low=1.2, clk_high=0))
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.5)
    assert any("READY is low" in note or "READY low" in note for note in notes)


def test_crossings_keep_their_direction():
    time = measure.np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = measure.np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert list(measure.crossings(time, wave, 0.5, rising=True)) == [0.5]
    assert list(measure.crossings(time, wave, 0.5, rising=False)) == [2.5]


# WORST OF UNEQUAL CORNERS
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    frequencies = {"slow": 7.52, "fast": 8.31}
    picked = measure.worst({name: frequencies[name] for name in order}, 8.0)
    assert picked == ("slow", 7.52)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_above_typical_in_either_order(order):
    frequencies = {"slow": 7.9, "fast": 8.45}
    assert measure.worst({name: frequencies[name] for name in order}, 8.0) == ("fast", 8.45)


# DAMAGED INPUT
def test_truncated_raw_fails(clean_raw, tmp_path):
    data = clean_raw.read_bytes()
    cut = tmp_path / "truncated.raw"
    cut.write_bytes(data[: len(data) // 2])
    with pytest.raises(measure.MeasureError, match="unreadable raw file"):
        measure.read_raw(cut, measure.CLOCK_TRACES)
    assert measure.main(["clock", str(cut)]) == 1


def test_garbled_raw_fails(clean_raw, tmp_path):
    data = bytearray(clean_raw.read_bytes())
    data[40:400] = bytes(range(256)) + bytes(104)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(measure.MeasureError, match="unreadable raw file"):
        measure.read_raw(garbled, measure.CLOCK_TRACES)
    assert measure.main(["clock", str(garbled)]) == 1


def test_garbled_samples_fail(clean_raw, tmp_path):
    data = bytearray(clean_raw.read_bytes())
    body = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[body + 8000: body + 8400] = b"\xff" * 400
    garbled = tmp_path / "samples.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(garbled, measure.CLOCK_TRACES)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        measure.read_raw(tmp_path / "absent.raw", measure.CLOCK_TRACES)


# PULSES BENCH
def synthetic_pulses_raw(folder, **params):
    return run_case(folder, "synthetic_pulses.sp", "pulses.raw", **params)


def pulses_of(raw):
    return measure.pulses_figures(measure.read_raw(raw, measure.PULSES_TRACES + ["v(xdut.vreg)"]))


@pytest.fixture(scope="module")
def pulses_raw(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    return synthetic_pulses_raw(tmp_path_factory.mktemp("pulses"))


def test_pulses_known_answer(pulses_raw):
    figures, notes = pulses_of(pulses_raw)
    assert notes == []
    assert figures["violations"] == 0
    assert figures["wakes"] == 3
    assert figures["freq_mhz"] == pytest.approx(8.0, rel=1e-3)
    assert [figures[f"wake{index}_cycles"] for index in (1, 2, 3)] == [64, 64, 64]
    assert figures["ready_wake1_us"] == pytest.approx(9.068, abs=0.005)
    assert figures["ready_wake2_us"] == pytest.approx(8.008, abs=0.005)
    assert figures["ready_wake3_us"] == pytest.approx(11.778, abs=0.005)
    assert figures["vreg_min_wake2_v"] == pytest.approx(1.2, abs=0.01)
    assert figures["vreg_min_wake3_v"] == pytest.approx(0.05, abs=0.01)


@pytest.mark.parametrize("m1, m3, slowest, ready", [(24, 30, "wake3", 11.778), (40, 16, "wake1", 11.068)])
def test_pulses_worst_ready_in_either_order(tmp_path, m1, m3, slowest, ready):
    figures, _ = pulses_of(synthetic_pulses_raw(tmp_path, m1=m1, m3=m3))
    assert figures["ready_us"] == pytest.approx(ready, abs=0.005)
    assert figures[f"ready_{slowest}_us"] == figures["ready_us"]
    assert figures["violations"] == 0


def test_pulses_short_count_is_a_violation(tmp_path):
    figures, notes = pulses_of(synthetic_pulses_raw(tmp_path, early2=1))
    assert figures["wake2_cycles"] == 63
    assert figures["violations"] == 1
    assert any("63 clk_osc cycles" in note for note in notes)


def test_pulses_ready_that_never_clears_fails(tmp_path):
    figures, notes = pulses_of(synthetic_pulses_raw(tmp_path, clears=0))
    assert figures["violations"] >= 1
    assert any("stays high" in note for note in notes)
    assert "ready_us" not in figures
    assert "wake2_cycles" not in figures


def test_pulses_swapped_clock_edges_are_caught(tmp_path):
    figures, notes = pulses_of(synthetic_pulses_raw(tmp_path, clk_low=1.2, clk_high=0))
    assert figures["violations"] > 0
    assert any("READY is low" in note or "READY low" in note for note in notes)


def test_pulses_missing_trace_fails(clean_raw):
    with pytest.raises(measure.MeasureError, match="no trace"):
        measure.read_raw(clean_raw, measure.PULSES_TRACES + ["v(xdut.vreg)"])


def test_pulses_truncated_raw_fails(pulses_raw, tmp_path):
    data = pulses_raw.read_bytes()
    cut = tmp_path / "truncated.raw"
    cut.write_bytes(data[: len(data) // 3])
    assert measure.main(["pulses", str(cut)]) == 1


def test_pulses_without_clock_cycles_fail(pulses_raw):
    traces = measure.read_raw(pulses_raw, measure.PULSES_TRACES)
    traces["v(clk)"] = traces["v(clk)"] * 0
    with pytest.raises(measure.MeasureError, match="CLK periods"):
        measure.pulses_figures(traces)


# SPREAD
def spread_traces(por_n):
    """A clean 8 MHz clk_osc of 40 cycles at 1.2 V, with the given por_n trace."""
    time = np.arange(0, 5e-6, 0.5e-9)
    clk_osc = np.where((time % 125e-9) < 62.5e-9, 1.2, 0.0)
    return {"time": time, "v(xdut.clk_osc)": clk_osc, "v(xdut.por_n)": por_n(time)}


def test_spread_from_the_operating_point():
    figures, _ = measure.spread_figures(spread_traces(lambda time: np.full_like(time, 1.2)))
    assert figures["freq_mhz"] == pytest.approx(8.0, rel=1e-3)


def test_spread_counts_after_por_n():
    # por_n rises after 36 cycles, which leaves fewer than 16 periods to measure.
    with pytest.raises(measure.MeasureError):
        measure.spread_figures(spread_traces(lambda time: np.where(time > 4.5e-6, 1.2, 0.0)))


def test_spread_without_por_n_fails():
    with pytest.raises(measure.MeasureError):
        measure.spread_figures(spread_traces(lambda time: np.zeros_like(time)))


# POWER-DOWN CURRENT
def power_down_case(level_up, level_run, fall=13e-6, rise=28e-6, end=40e-6):
    """VDD up at 2 us, PD falling at fall and rising at rise, and a supply current that decays from 10 uA
    to level_up after power-up and to level_run after PD rises, with 1 us time constants."""
    time = np.arange(0, end, 5e-9)
    vdd = np.clip(time / 2e-6, 0, 1) * 3.6
    current = np.full_like(time, 100e-6)
    up = time < fall
    current[up] = level_up + 10e-6 * np.exp(-np.clip(time[up] - 2e-6, 0, None) / 1e-6)
    down = time > rise
    current[down] = level_run + 10e-6 * np.exp(-(time[down] - rise) / 1e-6)
    return time, vdd, current, np.array([fall]), np.array([rise])


@pytest.mark.parametrize("levels", [(0.4e-6, 1.5e-6), (1.5e-6, 0.4e-6)])
def test_power_down_takes_the_larger_settled_window_in_either_order(levels):
    figures = measure.power_down_figures(*power_down_case(*levels))
    assert figures["pd_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["pd_powerup_ua"] == pytest.approx(levels[0] * 1e6, rel=1e-3)
    assert figures["pd_after_run_ua"] == pytest.approx(levels[1] * 1e6, rel=1e-3)


def test_power_down_transient_slices():
    figures = measure.power_down_figures(*power_down_case(0.4e-6, 0.4e-6))
    # The mean of 10 exp(-t) uA over 1 to 2 us is 10 (e^-1 - e^-2).
    assert figures["pd_after_1us_ua"] == pytest.approx(0.4 + 10 * (np.exp(-1) - np.exp(-2)), rel=1e-3)
    assert figures["pd_after_5us_ua"] == pytest.approx(0.4 + 10 * (np.exp(-5) - np.exp(-6)), rel=1e-3)


def test_power_down_without_windows_gives_no_figure():
    assert measure.power_down_figures(*power_down_case(0.4e-6, 0.4e-6, fall=3e-6, end=29e-6)) == {}


def test_power_down_with_one_window_fails():
    with pytest.raises(measure.MeasureError, match="only one"):
        measure.power_down_figures(*power_down_case(0.4e-6, 0.4e-6, fall=3e-6))


# SUPPLY BENCH
def supply_traces(periods, ready_at=7.95e-6, step_at=9.5e-6, high_share=0.5):
    """clk_osc from the given periods, CLK gated by READY, and VDD stepping from 3.0 to 3.3 V at step_at.

    clk_osc starts high, as at the operating point, so READY at 7.95 us follows the 64th counted edge."""
    time = np.arange(0, sum(periods), 0.1e-9)
    rises = np.concatenate([[0.0], np.cumsum(periods)[:-1]])
    index = np.searchsorted(rises, time, side="right") - 1
    phase = time - rises[index]
    clk_osc = np.where(phase < high_share * np.asarray(periods)[index], 1.2, 0.0)
    ready = np.where(time > ready_at, 1.2, 0.0)
    gate = np.asarray(rises)[index] > ready_at
    return {
        "time": time,
        "v(xdut.clk_osc)": clk_osc,
        "v(clk)": np.where(gate, clk_osc, 0.0),
        "v(ready)": ready,
        "v(pd)": np.zeros_like(time),
        "v(vdd)": np.where(time > step_at, 3.3, 3.0),
        "v(xdut.por_n)": np.full_like(time, 1.2),
    }


def clean_periods(count=180, period=125e-9):
    return [period] * count


def test_supply_known_answer():
    periods = clean_periods()
    periods[100] *= 1.03
    figures, _ = measure.supply_figures(supply_traces(periods))
    assert figures["settled_mhz"] == pytest.approx(8.0, rel=1e-6)
    assert figures["deviation_pct"] == pytest.approx(3.0, abs=0.1)
    assert figures["violations"] == 0


@pytest.mark.parametrize("order", [(100, 140), (140, 100)])
def test_supply_largest_deviation_in_either_order(order):
    periods = clean_periods()
    periods[order[0]] *= 1.03
    periods[order[1]] *= 0.96
    figures, _ = measure.supply_figures(supply_traces(periods))
    assert figures["deviation_pct"] == pytest.approx(4.0, abs=0.1)


def test_supply_short_high_phase_is_a_violation():
    figures, notes = measure.supply_figures(supply_traces(clean_periods(), high_share=0.4))
    assert figures["violations"] > 50
    assert any("high phase" in note for note in notes)


def test_supply_short_count_is_a_violation():
    figures, notes = measure.supply_figures(supply_traces(clean_periods(), ready_at=7.8e-6))
    assert figures["violations"] == 1
    assert any("63 clk_osc cycles" in note for note in notes)


def test_supply_ready_after_the_step_fails():
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.supply_figures(supply_traces(clean_periods(), ready_at=10e-6))


def test_supply_without_a_step_fails():
    traces = supply_traces(clean_periods())
    traces["v(vdd)"] = np.full_like(traces["time"], 3.0)
    with pytest.raises(measure.MeasureError, match="never moves"):
        measure.supply_figures(traces)


def test_supply_missing_trace_fails(pulses_raw, capsys):
    assert measure.main(["supply", str(pulses_raw)]) == 1
    assert "no trace v(vdd)" in capsys.readouterr().err


# GATE BENCH
def synthetic_gate_raw(folder, **params):
    return run_case(folder, "synthetic_gate.sp", "gate.raw", **params)


def gate_of(raw):
    return measure.gate_figures(measure.read_raw(raw, measure.GATE_TRACES))


@pytest.fixture(scope="module")
def gate_raw(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    return synthetic_gate_raw(tmp_path_factory.mktemp("gate"))


def test_gate_known_answer(gate_raw):
    figures, _ = gate_of(gate_raw)
    assert figures["min_pulse_ns"] == pytest.approx(50.0, abs=0.1)
    assert figures["full_phase_ns"] == pytest.approx(50.0, abs=0.1)
    assert figures["runt_pulses"] == 0
    assert figures["ramp_pulses"] == 0
    assert figures["ramp_peak_mv"] < 1
    assert figures["steps"] == 4
    assert figures["passed_steps"] == 2
    assert figures["first_offset_ns"] == pytest.approx(-1.5, abs=0.05)
    assert figures["last_offset_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["settle_margin_ns"] == pytest.approx(41.5, abs=0.05)
    assert figures["latest_stop_ns"] == pytest.approx(-0.5, abs=0.05)
    assert figures["earliest_pass_ns"] == pytest.approx(0.5, abs=0.05)


def test_gate_short_pulse_is_a_runt(tmp_path):
    figures, _ = gate_of(synthetic_gate_raw(tmp_path, runt_height=1.2))
    assert figures["runt_pulses"] >= 1
    assert figures["min_pulse_ns"] == pytest.approx(3.0, abs=0.3)


def test_gate_low_glitch_is_a_runt(tmp_path):
    figures, _ = gate_of(synthetic_gate_raw(tmp_path, runt_height=0.4))
    assert figures["runt_pulses"] == 1
    assert figures["min_pulse_ns"] == pytest.approx(50.0, abs=0.1)


def test_gate_ramp_glitch_is_counted(tmp_path):
    figures, _ = gate_of(synthetic_gate_raw(tmp_path, ramp_glitch=0.3))
    assert figures["ramp_pulses"] == 1
    assert figures["ramp_peak_mv"] == pytest.approx(300, abs=1)
    assert figures["runt_pulses"] == 0


def test_gate_swapped_clock_edges_are_caught(tmp_path):
    # Inverted, CLK is high before ready, rises 52 ns after each clk_osc edge and ends the run high.
    traces = measure.read_raw(synthetic_gate_raw(tmp_path, clk_low=1.2, clk_high=0), measure.GATE_TRACES)
    with pytest.raises(measure.MeasureError):
        measure.gate_figures(traces)


def test_gate_pulse_of_half_the_width_is_measured(tmp_path):
    figures, _ = gate_of(synthetic_gate_raw(tmp_path, high="25n"))
    assert figures["min_pulse_ns"] == pytest.approx(25.0, abs=0.1)
    assert figures["runt_pulses"] == 0


def test_gate_steps_that_never_cross_fail(tmp_path):
    raw = synthetic_gate_raw(tmp_path, first_offset="0.5n")
    with pytest.raises(measure.MeasureError, match="do not cross"):
        gate_of(raw)


def test_gate_without_ready_fails(gate_raw):
    traces = measure.read_raw(gate_raw, measure.GATE_TRACES)
    traces["v(ready)"] = traces["v(ready)"] * 0
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        measure.gate_figures(traces)


def test_gate_without_pd_steps_fails(gate_raw):
    traces = measure.read_raw(gate_raw, measure.GATE_TRACES)
    traces["v(pd_lv)"] = traces["v(pd_lv)"] * 0
    with pytest.raises(measure.MeasureError, match="pd_lv never rises"):
        measure.gate_figures(traces)


def test_gate_without_clk_en_edges_fails(gate_raw):
    traces = measure.read_raw(gate_raw, measure.GATE_TRACES)
    traces["v(clk_en)"] = np.full_like(traces["v(clk_en)"], 1.2)
    with pytest.raises(measure.MeasureError, match="clk_en never moves"):
        measure.gate_figures(traces)


def test_gate_truncated_raw_fails(gate_raw, tmp_path):
    data = gate_raw.read_bytes()
    cut = tmp_path / "truncated.raw"
    cut.write_bytes(data[: len(data) // 3])
    assert measure.main(["gate", str(cut)]) == 1


def test_gate_missing_trace_fails(clean_raw):
    with pytest.raises(measure.MeasureError, match="no trace"):
        measure.read_raw(clean_raw, measure.GATE_TRACES)
