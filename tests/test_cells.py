import re
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
SIZE = re.compile(r"\b(w|ng)=([\d.]+)(u?)", re.I)


def lv_fingers(path):
    """Each sg13_lv instance of a cell file with the width of one of its fingers in um."""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or not words[0].upper().startswith("X") or not any(word.startswith("sg13_lv_") for word in words):
            continue
        sizes = {name.lower(): float(value) for name, value, _ in SIZE.findall(line.split(";")[0])}
        if "w" not in sizes:
            raise AssertionError(f"{path.name}:{number}: no width on {words[0]}")
        yield f"{path.name}:{number} {words[0]}", sizes["w"] / sizes.get("ng", 1)


def test_lv_fingers_at_most_10_um():
    # The kit's sg13_lv model extrapolates beyond a 10 um finger, where the sizing tables stop.
    found = [item for path in sorted(CELLS.glob("*.spice")) for item in lv_fingers(path)]
    assert found, "no sg13_lv device found in cells/"
    wide = [f"{name}: {width:g} um" for name, width in found if width > 10]
    assert not wide, "sg13_lv fingers wider than 10 um: " + ", ".join(wide)


def test_finger_check_reads_a_wide_finger(tmp_path):
    case = tmp_path / "wide.spice"
    case.write_text("XMsen vtp vtp VREG VREG sg13_lv_pmos w=200u l=4u as=68p ad=68p ps=400.68u pd=400.68u\n"
                    "XMok a b c c sg13_lv_pmos w=80u l=4u ng=8\n")
    assert [width for _, width in lv_fingers(case)] == [200, 10]
