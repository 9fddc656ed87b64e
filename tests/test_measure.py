import shutil
import subprocess
from pathlib import Path

import pytest

from lubtick import measure

CASES = Path(__file__).parent / "cases"


def synthetic_raw(folder, **params):
    """Run the synthetic pin deck with some parameters changed and return its raw file."""
    deck = (CASES / "synthetic_clock.sp").read_text()
    changes = "".join(f".param {name}={value}\n" for name, value in params.items())
    deck = deck.replace(".control", changes + ".control", 1)
    (folder / "synthetic_clock.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "synthetic_clock.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "clock.raw"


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
