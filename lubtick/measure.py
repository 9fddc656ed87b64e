import argparse
import math
import sys
from pathlib import Path

import numpy as np

CORE_VOLTS = 1.2
SETTLED_PERIODS = 16
EXPECTED_COUNT = 64
MIN_HIGH_SHARE = 0.45
RAIL_MARGIN = 0.3
PULSES_MIN_PERIODS = 6
FULL_PHASE_TOLERANCE = 1e-9


class MeasureError(Exception):
    """The input cannot give a trustworthy figure."""


# RAW FILE
def read_raw(path, names):
    """The named traces of a transient raw file, checked for length, order and finite values."""
    from spicelib import RawRead
    from spicelib.raw.raw_classes import SpiceReadException

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        present = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in present:
            raise SpiceReadException(f"no time axis among the traces {sorted(present)[:8]}")
        missing = [name for name in names if name.lower() not in present]
        if missing:
            raise MeasureError(f"{path}: no trace {', '.join(missing)} (has {', '.join(sorted(present))})")
        traces = {name: np.real(np.asarray(raw.get_trace(present[name.lower()]).get_wave())).astype(float)
                  for name in ["time", *names]}
    except (SpiceReadException, ValueError, IndexError, UnicodeDecodeError, EOFError, KeyError) as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    traces["time"] = np.abs(traces["time"])
    time = traces["time"]
    if len(time) < 3:
        raise MeasureError(f"{path}: only {len(time)} time points")
    if not all(np.all(np.isfinite(wave)) for wave in traces.values()):
        raise MeasureError(f"{path}: a trace holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards, so the file is damaged")
    return traces


# WAVEFORM PRIMITIVES
def crossings(time, wave, level, rising):
    """Interpolated times at which wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, when):
    return float(np.interp(when, time, wave))


def runts(time, wave, low, high):
    """Edges that leave one rail's band and return to it without reaching the other."""
    count, state, leaving = 0, None, False
    for value in wave:
        if value <= low:
            if state == "low" and leaving:
                count += 1
            state, leaving = "low", False
        elif value >= high:
            if state == "high" and leaving:
                count += 1
            state, leaving = "high", False
        elif state is not None:
            leaving = True
    return count


def worst(values, reference):
    """The value furthest from reference, with its key, whatever the order of values."""
    if not values:
        raise MeasureError("no values to pick the worst from")
    key = max(values, key=lambda name: (abs(values[name] - reference), name))
    return key, values[key]


# PIN EVENTS
def pin_events(traces):
    """Edge times of the pins and of the wake signals, shared by the clock and pulses figures."""
    time, pd = traces["time"], traces["v(pd)"]
    half = CORE_VOLTS / 2
    pd_half = 0.5 * float(np.max(pd))
    if pd_half < 1.0:
        raise MeasureError("PD never reaches a VDD level")
    events = {
        "pd_half": pd_half,
        "pd_falls": crossings(time, pd, pd_half, rising=False),
        "pd_rises": crossings(time, pd, pd_half, rising=True),
        "clk_rises": crossings(time, traces["v(clk)"], half, rising=True),
        "clk_falls": crossings(time, traces["v(clk)"], half, rising=False),
        "ready_rises": crossings(time, traces["v(ready)"], half, rising=True),
        "osc_rises": crossings(time, traces["v(xdut.clk_osc)"], half, rising=True),
        "por_rises": crossings(time, traces["v(xdut.por_n)"], half, rising=True),
    }
    if len(events["pd_falls"]) == 0:
        raise MeasureError("PD never falls, so there is no wake-up to measure")
    return events


def wake_records(traces, events):
    """One record for each PD fall: its end, READY's rise and the clk_osc cycles counted before it."""
    time, por_n, ready = traces["time"], traces["v(xdut.por_n)"], traces["v(ready)"]
    half = CORE_VOLTS / 2
    pd_rises, ready_rises = events["pd_rises"], events["ready_rises"]
    por_rises, osc_rises = events["por_rises"], events["osc_rises"]
    wakes, violations, notes = [], 0, []
    for fall in events["pd_falls"]:
        later_rise = pd_rises[pd_rises > fall]
        end = later_rise[0] if len(later_rise) else time[-1]
        ready_edge = ready_rises[(ready_rises > fall) & (ready_rises < end)]
        if len(ready_edge) == 0:
            violations += 1
            if value_at(time, ready, fall) > half and np.all(ready[(time > fall) & (time < end)] > half):
                notes.append(f"READY stays high through the PD pulse that ends at {fall * 1e6:.3f} us, "
                             "so the count was not cleared")
            else:
                notes.append(f"READY never rises after PD falls at {fall * 1e6:.3f} us")
            wakes.append({"fall": fall, "end": end, "ready": None, "count": None, "start": None})
            continue
        # The count starts when its clear is released: at por_n rising, or at PD falling where the
        # analog kept running through a short PD pulse and por_n stayed high.
        por = por_rises[(por_rises > fall) & (por_rises < ready_edge[0])]
        if len(por):
            start = por[-1]
        elif value_at(time, por_n, fall) > half:
            start = fall
        else:
            start = None
            violations += 1
            notes.append(f"no por_n rise between PD falling at {fall * 1e6:.3f} us and READY")
        count = None
        if start is not None:
            count = int(np.count_nonzero((osc_rises > start) & (osc_rises < ready_edge[0])))
            if count != EXPECTED_COUNT:
                violations += 1
                notes.append(f"{count} clk_osc cycles from the count's release to READY, not {EXPECTED_COUNT}")
        wakes.append({"fall": fall, "end": end, "ready": ready_edge[0], "count": count, "start": start})
    return wakes, violations, notes


def invariant_violations(traces, events, period):
    """Breaches of the CLK and READY invariants over the whole run, against the settled period."""
    time, clk, ready, pd = traces["time"], traces["v(clk)"], traces["v(ready)"], traces["v(pd)"]
    half = CORE_VOLTS / 2
    clk_rises, clk_falls = events["clk_rises"], events["clk_falls"]
    violations, notes = 0, []
    for rise in clk_rises:
        if value_at(time, pd, rise) > events["pd_half"] or value_at(time, ready, rise) < half:
            violations += 1
            notes.append(f"CLK rises at {rise * 1e6:.4f} us while PD is high or READY is low")
    high_while_not_ready = (clk > half) & (ready < half)
    episodes = int(np.count_nonzero(high_while_not_ready[1:] & ~high_while_not_ready[:-1]) + high_while_not_ready[0])
    if episodes:
        violations += episodes
        notes.append(f"CLK high while READY low {episodes} times")
    for rise in clk_rises:
        after = clk_falls[clk_falls > rise]
        width = (after[0] if len(after) else time[-1]) - rise
        if width < MIN_HIGH_SHARE * period:
            violations += 1
            notes.append(f"CLK high phase of {width * 1e9:.2f} ns at {rise * 1e6:.4f} us")
    short_edges = runts(time, clk, 0.1 * CORE_VOLTS, 0.9 * CORE_VOLTS)
    if short_edges:
        violations += short_edges
        notes.append(f"{short_edges} CLK edges that do not cross 10% and 90% of {CORE_VOLTS} V")
    return violations, notes


# POWER-DOWN CURRENT
PD_SETTLE = 10e-6
PD_MIN_WINDOW = 0.5e-6
PD_SLICES = (1e-6, 5e-6)


def mean_over(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if stop - start < PD_MIN_WINDOW or np.count_nonzero(inside) < 2:
        return None
    return float(np.trapezoid(wave[inside], time[inside]) / np.ptp(time[inside]))


def power_down_figures(time, vdd, supply_current, pd_falls, pd_rises):
    """Settled power-down current after power-up and after PD rises at the end, each 10 us after its event.

    A run that holds neither window gives no figure. pd_ua is the larger of the two, and the current in
    1 us slices 1 and 5 us after PD rises shows the transient that precedes it.
    """
    before = time < pd_falls[0]
    powered = time[before & (vdd >= 0.99 * float(np.max(vdd[before])))]
    after_up = mean_over(time, supply_current, powered[0] + PD_SETTLE, pd_falls[0] - 0.1e-6) if len(powered) else None
    last_rise = pd_rises[pd_rises > pd_falls[-1]]
    after_run = mean_over(time, supply_current, last_rise[0] + PD_SETTLE, time[-1]) if len(last_rise) else None
    if after_up is None and after_run is None:
        return {}
    if after_up is None or after_run is None:
        raise MeasureError("the run holds only one of the two settled power-down windows")
    figures = {"pd_ua": 1e6 * max(after_up, after_run), "pd_powerup_ua": 1e6 * after_up, "pd_after_run_ua": 1e6 * after_run}
    for delay in PD_SLICES:
        figures[f"pd_after_{delay * 1e6:.0f}us_ua"] = 1e6 * mean_over(time, supply_current, last_rise[0] + delay,
                                                                      last_rise[0] + delay + 1e-6)
    return figures


# CLOCK FIGURES
def clock_figures(traces, rails=()):
    time = traces["time"]
    supply_current = -traces["i(vdd)"]
    events = pin_events(traces)
    clk_rises, clk_falls, osc_rises = events["clk_rises"], events["clk_falls"], events["osc_rises"]
    pd_falls = events["pd_falls"]
    wakes, violations, notes = wake_records(traces, events)

    # SETTLED CLOCK
    first = next((wake for wake in wakes if wake["ready"] is not None), None)
    if first is None:
        raise MeasureError("READY never rises, so there is no settled clock: " + "; ".join(notes))
    rises = clk_rises[(clk_rises > first["ready"]) & (clk_rises < first["end"])]
    if len(rises) < SETTLED_PERIODS + 2:
        raise MeasureError(f"only {len(rises)} CLK cycles after READY, fewer than {SETTLED_PERIODS + 2}")
    window = rises[-SETTLED_PERIODS - 1:]
    period = float(np.mean(np.diff(window)))
    highs = [clk_falls[(clk_falls > start)][0] - start for start in window[:-1]]
    duty = 100.0 * float(np.mean(highs)) / period
    inside = (time >= window[0]) & (time <= window[-1])
    active = float(np.trapezoid(supply_current[inside], time[inside]) / (window[-1] - window[0]))

    # PERIOD ERROR AFTER READY
    errors = []
    for wake in wakes:
        if wake["ready"] is None:
            continue
        cycle = clk_rises[(clk_rises > wake["ready"]) & (clk_rises < wake["end"])]
        errors += [abs(step / period - 1) for step in np.diff(cycle)]
    ready_error = 100.0 * max(errors) if errors else math.nan

    # INVARIANTS
    breaches, breach_notes = invariant_violations(traces, events, period)
    violations += breaches
    notes += breach_notes

    # REVIEW FIGURES
    rail_cycles = 0
    for name, top in rails:
        wave = traces[name]
        for wake in wakes:
            if wake["ready"] is None or wake.get("count") is None:
                continue
            for rise in osc_rises[(osc_rises > wake["start"]) & (osc_rises < wake["ready"])]:
                level = value_at(time, wave, rise)
                rail_cycles += int(level < RAIL_MARGIN or level > top - RAIL_MARGIN)

    ready_times = {f"wake{index + 1}": wake["ready"] - wake["fall"] for index, wake in enumerate(wakes) if wake["ready"] is not None}
    _, slowest_wake = worst(ready_times, 0.0)
    figures = {
        "freq_mhz": 1e-6 / period,
        "duty_pct": duty,
        "ready_us": slowest_wake * 1e6,
        "ready_error_pct": ready_error,
        "violations": violations,
        "active_ma": active * 1e3,
        "wakes": len(wakes),
        "rail_cycles": rail_cycles,
    }
    for key, value in ready_times.items():
        figures[f"ready_{key}_us"] = value * 1e6
    figures.update(power_down_figures(time, traces["v(vdd)"], supply_current, pd_falls, events["pd_rises"]))
    if "v(xdut.vreg)" in traces:
        vreg = traces["v(xdut.vreg)"]
        figures["vreg_ripple_mv"] = 1e3 * float(np.ptp(vreg[inside]))
        figures["vreg_peak_v"] = float(np.max(vreg))
    return figures, notes


# PULSES FIGURES
def pulses_figures(traces):
    """Violations over a run of several wakes, with each wake's count and READY time.

    The settled period for the short-phase rule is the median CLK period over every gated stretch,
    because no single wake runs long enough for a settled window.
    """
    events = pin_events(traces)
    clk_rises = events["clk_rises"]
    wakes, violations, notes = wake_records(traces, events)

    steps = []
    for wake in wakes:
        if wake["ready"] is not None:
            steps += list(np.diff(clk_rises[(clk_rises > wake["ready"]) & (clk_rises < wake["end"])]))
    if len(steps) < PULSES_MIN_PERIODS:
        raise MeasureError(f"only {len(steps)} CLK periods after READY over the run, fewer than {PULSES_MIN_PERIODS}")
    period = float(np.median(steps))
    breaches, breach_notes = invariant_violations(traces, events, period)
    violations += breaches
    notes += breach_notes

    figures = {"violations": violations, "wakes": len(wakes), "freq_mhz": 1e-6 / period}
    ready_times = {}
    time, pd_rises = traces["time"], events["pd_rises"]
    for index, wake in enumerate(wakes, start=1):
        if wake["count"] is not None:
            figures[f"wake{index}_cycles"] = wake["count"]
        if "v(xdut.vreg)" in traces:
            earlier = pd_rises[pd_rises < wake["fall"]]
            down = (time >= (earlier[-1] if len(earlier) else time[0])) & (time <= wake["fall"])
            figures[f"vreg_min_wake{index}_v"] = float(np.min(traces["v(xdut.vreg)"][down]))
        if wake["ready"] is not None:
            ready_times[f"wake{index}"] = wake["ready"] - wake["fall"]
            figures[f"ready_wake{index}_us"] = ready_times[f"wake{index}"] * 1e6
    # A wake without READY leaves the worst READY time unknown, so ready_us is not printed.
    if len(ready_times) == len(wakes):
        figures["ready_us"] = worst(ready_times, 0.0)[1] * 1e6
    else:
        notes.append("ready_us is not given, because READY did not return after every PD fall")
    return figures, notes


def spread_figures(traces):
    """The oscillator frequency of one mismatch sample, over the last periods after por_n rose.

    A run that starts from the operating point has por_n high from its first point, and counts from there.
    """
    time, clk_osc, por_n = traces["time"], traces["v(xdut.clk_osc)"], traces["v(xdut.por_n)"]
    half = CORE_VOLTS / 2
    por_rises = crossings(time, por_n, half, rising=True)
    if len(por_rises) > 0:
        start = por_rises[-1]
    elif por_n[0] > half:
        start = time[0]
    else:
        raise MeasureError("por_n never rises")
    rises = crossings(time, clk_osc, half, rising=True)
    rises = rises[rises > start]
    if len(rises) < SETTLED_PERIODS + 1:
        raise MeasureError(f"only {len(rises)} clk_osc cycles after por_n")
    period = float(np.mean(np.diff(rises[-SETTLED_PERIODS - 1:])))
    return {"freq_mhz": 1e-6 / period}, []


# SUPPLY FIGURES
SUPPLY_STEP_VOLTS = 5e-3


def supply_figures(traces):
    """Period deviation and invariant breaches while VDD steps and ripples on a running macro.

    The run starts from the operating point with por_n high, so the count starts at the first point. The
    settled period is taken from the last clk_osc periods before VDD first moves, and every CLK period
    from the one that spans that moment is held against it.
    """
    time, clk_osc, ready, vdd = traces["time"], traces["v(xdut.clk_osc)"], traces["v(ready)"], traces["v(vdd)"]
    half = CORE_VOLTS / 2
    if traces["v(xdut.por_n)"][0] < half:
        raise MeasureError("por_n is low at the start, so the run did not start from a settled point")
    moved = np.nonzero(np.abs(vdd - vdd[0]) > SUPPLY_STEP_VOLTS)[0]
    if len(moved) == 0:
        raise MeasureError("VDD never moves")
    first_step = time[moved[0]]
    if np.ptp(vdd[time < first_step]) > SUPPLY_STEP_VOLTS:
        raise MeasureError("VDD is not steady before its first step")

    osc_rises = crossings(time, clk_osc, half, rising=True)
    settled = osc_rises[osc_rises < first_step]
    if len(settled) < SETTLED_PERIODS + 1:
        raise MeasureError(f"only {len(settled)} clk_osc cycles before the first supply step")
    period = float(np.mean(np.diff(settled[-SETTLED_PERIODS - 1:])))

    ready_rises = crossings(time, ready, half, rising=True)
    if len(ready_rises) == 0 or ready_rises[0] > first_step:
        raise MeasureError("READY does not rise before the first supply step")
    violations, notes = 0, []
    # clk_osc starts high at the operating point, and the co-simulated logic, whose inputs start low,
    # counts that first point as an edge.
    count = int(np.count_nonzero(osc_rises < ready_rises[0])) + int(clk_osc[0] > half)
    if count != EXPECTED_COUNT:
        violations += 1
        notes.append(f"{count} clk_osc cycles from the start to READY, not {EXPECTED_COUNT}")
    ready_falls = crossings(time, ready, half, rising=False)
    if np.any(ready_falls > ready_rises[0]):
        violations += 1
        notes.append("READY falls while PD is low")

    # The run ends at a fixed time, so a high phase that the end cuts short is left out.
    clk_rises = crossings(time, traces["v(clk)"], half, rising=True)
    clk_falls = crossings(time, traces["v(clk)"], half, rising=False)
    if len(clk_falls):
        clk_rises = clk_rises[clk_rises < clk_falls[-1]]
    events = {"pd_half": 0.5 * float(np.min(vdd)), "clk_rises": clk_rises, "clk_falls": clk_falls}
    breaches, breach_notes = invariant_violations(traces, events, period)
    violations += breaches
    notes += breach_notes

    before = clk_rises[clk_rises < first_step]
    if len(before) == 0:
        raise MeasureError("CLK does not run before the first supply step")
    disturbed = clk_rises[clk_rises >= before[-1]]
    if len(disturbed) < 2:
        raise MeasureError("no CLK period after the first supply step")
    deviations = np.diff(disturbed) / period - 1
    worst_index = int(np.argmax(np.abs(deviations)))
    notes.append(f"largest deviation in the period that starts at {disturbed[worst_index] * 1e6:.4f} us")

    figures = {
        "settled_mhz": 1e-6 / period,
        "deviation_pct": 100.0 * float(np.max(np.abs(deviations))),
        "violations": violations,
        "periods": len(deviations),
    }
    after = time >= first_step
    for name, label in [("v(xdut.vcomp)", "vcomp"), ("v(xdut.vcs)", "vcs"), ("v(xdut.vreg)", "vreg")]:
        if name in traces:
            wave = traces[name]
            figures[f"{label}_excursion_mv"] = 1e3 * float(np.max(np.abs(wave[after] - value_at(time, wave, first_step))))
    return figures, notes


# GATE FIGURES
def gate_figures(traces):
    """CLK pulses over a VREG ramp and over PD edges stepped across the clk_osc edge.

    Any CLK excursion above 10% of the core level before ready first rises is a ramp pulse. After it,
    a pulse is a full phase when its width lies within FULL_PHASE_TOLERANCE of the median CLK high
    time of the run, and every other pulse, or an edge that turns back between 10% and 90%, is a runt.
    The settle margin is the least time from clk_en's last crossing in the cycle before a stepped edge
    to the rise of clk_dly after that edge.
    """
    time, clk, osc = traces["time"], traces["v(clk)"], traces["v(clk_osc)"]
    half, low, high = CORE_VOLTS / 2, 0.1 * CORE_VOLTS, 0.9 * CORE_VOLTS
    ready_rises = crossings(time, traces["v(ready)"], half, rising=True)
    if len(ready_rises) == 0:
        raise MeasureError("ready never rises, so the end of the ramp is unknown")
    allowed = ready_rises[0]

    ramp_pulses = int(np.count_nonzero(crossings(time, clk, low, rising=True) < allowed)) + int(clk[0] > low)
    ramp_peak = float(np.max(clk[time <= allowed]))

    # CLK PULSES AFTER THE RAMP
    rises = crossings(time, clk, half, rising=True)
    falls = crossings(time, clk, half, rising=False)
    rises = rises[rises > allowed]
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after) == 0:
            raise MeasureError(f"CLK rises at {rise * 1e6:.4f} us and never falls")
        widths.append(after[0] - rise)
    if len(widths) < 2:
        raise MeasureError(f"only {len(widths)} CLK pulses after ready")
    widths = np.array(widths)
    full = float(np.median(widths))
    partial = int(np.count_nonzero(np.abs(widths - full) > FULL_PHASE_TOLERANCE))
    after_ramp = time > allowed
    turned = runts(time[after_ramp], clk[after_ramp], low, high)

    # PD STEPS
    pd_rises = crossings(time, traces["v(pd_lv)"], half, rising=True)
    pd_rises = pd_rises[pd_rises > allowed]
    if len(pd_rises) == 0:
        raise MeasureError("pd_lv never rises after ready")
    osc_rises = crossings(time, osc, half, rising=True)
    delayed_rises = crossings(time, traces["v(clk_dly)"], half, rising=True)
    enable = traces["v(clk_en)"]
    enable_edges = np.sort(np.concatenate([crossings(time, enable, half, rising=True),
                                           crossings(time, enable, half, rising=False)]))
    offsets, passed, margins = [], [], []
    for rise in pd_rises:
        nearest = int(np.argmin(np.abs(osc_rises - rise)))
        edge, before = osc_rises[nearest], osc_rises[max(nearest - 1, 0)]
        offsets.append(rise - edge)
        passed.append(bool(np.any((rises > edge) & (rises < edge + 0.5 * full))))
        delayed = delayed_rises[delayed_rises > edge]
        if len(delayed) == 0:
            raise MeasureError(f"clk_dly never rises after the clk_osc edge at {edge * 1e6:.4f} us")
        settled = enable_edges[(enable_edges > before) & (enable_edges < delayed[0])]
        if len(settled):
            margins.append(delayed[0] - settled[-1])
    if all(passed) or not any(passed):
        raise MeasureError("every PD step " + ("passed" if all(passed) else "stopped") + " its clk_osc edge, "
                           "so the steps do not cross the point where the latch closes")
    if not margins:
        raise MeasureError("clk_en never moves before a stepped clk_osc edge")
    latest_stop = max(offset for offset, went in zip(offsets, passed) if not went)
    earliest_pass = min(offset for offset, went in zip(offsets, passed) if went)

    figures = {
        "min_pulse_ns": float(np.min(widths)) * 1e9,
        "runt_pulses": partial + turned,
        "ramp_pulses": ramp_pulses,
        "ramp_peak_mv": ramp_peak * 1e3,
        "full_phase_ns": full * 1e9,
        "steps": len(pd_rises),
        "passed_steps": int(sum(passed)),
        "first_offset_ns": offsets[0] * 1e9,
        "last_offset_ns": offsets[-1] * 1e9,
        "settle_margin_ns": min(margins) * 1e9,
        "latest_stop_ns": latest_stop * 1e9,
        "earliest_pass_ns": earliest_pass * 1e9,
    }
    return figures, []


# COMMAND LINE
CLOCK_TRACES = ["v(clk)", "v(ready)", "v(pd)", "v(vdd)", "v(xdut.clk_osc)", "v(xdut.por_n)", "i(vdd)"]
PULSES_TRACES = ["v(clk)", "v(ready)", "v(pd)", "v(xdut.clk_osc)", "v(xdut.por_n)"]
SUPPLY_TRACES = ["v(clk)", "v(ready)", "v(pd)", "v(vdd)", "v(xdut.clk_osc)", "v(xdut.por_n)"]
GATE_TRACES = ["v(clk)", "v(clk_osc)", "v(clk_dly)", "v(clk_en)", "v(pd_lv)", "v(ready)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print Lubtick's clock figures from an ngspice raw file.")
    parser.add_argument("kind", choices=["clock", "pulses", "spread", "gate", "supply"])
    parser.add_argument("raw", help="raw file written by the bench")
    parser.add_argument("--rail", action="append", default=[], metavar="TRACE:TOP",
                        help="an amplifier output whose cycles near a rail (0 or TOP volts) are counted")
    parser.add_argument("--trace", action="append", default=[], help="an optional trace to read as well")
    args = parser.parse_args(argv)
    try:
        if args.kind == "clock":
            rails = [(name, float(top)) for name, top in (item.rsplit(":", 1) for item in args.rail)]
            traces = read_raw(args.raw, CLOCK_TRACES + [name for name, _ in rails] + args.trace)
            figures, notes = clock_figures(traces, rails)
        elif args.kind == "pulses":
            figures, notes = pulses_figures(read_raw(args.raw, PULSES_TRACES + args.trace))
        elif args.kind == "gate":
            figures, notes = gate_figures(read_raw(args.raw, GATE_TRACES))
        elif args.kind == "supply":
            figures, notes = supply_figures(read_raw(args.raw, SUPPLY_TRACES + args.trace))
        else:
            figures, notes = spread_figures(read_raw(args.raw, ["v(xdut.clk_osc)", "v(xdut.por_n)"]))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
