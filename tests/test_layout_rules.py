import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
PREFIXES = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5", "TopMetal2": "tm2"}


# TEST LAYOUTS
def base_shapes():
    """A clean core: one substrate tie, an N+ area whose far edge is 19 um from it, and an NWell
    holding a P+ area (no tie) exactly 3 um inside its edge and an N+ area (a well tie, not checked),
    with one narrow line on every metal."""
    shapes = {
        ACTIV: [(18, 0, 20, 1), (30, 0, 31, 1), (38, 0, 39, 1)],
        PSD: [(30, 0, 31, 1)],
        NWELL: [(27, -3, 43, 4)],
    }
    for index, layer in enumerate(METALS.values()):
        width = 2.0 if layer == METALS["TopMetal2"] else 0.2
        shapes[layer] = [(0, 100 + 10 * index, 5, 100 + 10 * index + width)]
    return shapes


def write_layout(path, shapes, top="osc_core", tie_layers=(ACTIV, PSD)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)

    # The tie sits in a child cell, so that the script must read the hierarchy.
    tie = layout.create_cell("tie")
    for layer in tie_layers:
        tie.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 1, 1))
    cell.insert(db.DCellInstArray(tie.cell_index(), db.DTrans()))

    for layer, boxes in shapes.items():
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(gds, top="osc_core", *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(gds), top, *options], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = value
    return done, figures


def check(tmp_path, extra=None, drop=(), options=()):
    shapes = base_shapes()
    for layer, boxes in (extra or {}).items():
        shapes.setdefault(layer, []).extend(boxes)
    for layer in drop:
        del shapes[layer]
    tie_layers = [layer for layer in (ACTIV, PSD) if layer not in drop]
    return run(write_layout(tmp_path / "case.gds", shapes, tie_layers=tie_layers), "osc_core", *options)


def pair(width, length, space, neighbour, neighbour_length=None):
    """A wide line at x = 500 um with a neighbour above it, both starting at the same x."""
    top = width + space
    return [(500, 0, 500 + length, width), (500, top, 500 + (neighbour_length or length), top + neighbour)]


# LU.B
def test_clean_lu_b(tmp_path):
    done, figures = check(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(19.0, abs=0.002)
    assert figures["lu_b_violations"] == "0"
    assert figures["metal_spacing_violations"] == "0"


def test_nplus_25_um_from_tie(tmp_path):
    done, figures = check(tmp_path, {ACTIV: [(21, 0, 26, 1)]})
    assert done.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(25.0, abs=0.002)
    assert figures["lu_b_violations"] == "1"
    assert "LU.b violation: N+ area (21.000, 0.000) to (26.000, 1.000) um" in done.stdout


def test_distance_is_euclidean(tmp_path):
    done, figures = check(tmp_path, {ACTIV: [(15, 15, 16, 16)]})
    assert done.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(15 * 2 ** 0.5, abs=0.002)
    assert figures["lu_b_violations"] == "1"


def test_tie_inside_nwell_does_not_count(tmp_path):
    far = {ACTIV: [(60, 0, 61, 1), (62, 0, 63, 1)], PSD: [(62, 0, 63, 1)], NWELL: [(61.5, -1, 64, 2)]}
    done, figures = check(tmp_path, far)
    assert done.returncode == 1
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(60.0, abs=0.002)


# PMOS TO N-WELL EDGE
def test_clean_well_edge(tmp_path):
    done, figures = check(tmp_path)
    assert float(figures["well_edge_min_um"]) == pytest.approx(3.0, abs=0.002)
    assert figures["well_edge_violations"] == "0"


@pytest.mark.parametrize("box, distance", [((30, 0, 31, 1.1), 2.9), ((27.5, 0, 28, 1), 0.5)])
def test_pmos_near_well_edge(tmp_path, box, distance):
    done, figures = check(tmp_path, {ACTIV: [box], PSD: [box]})
    assert done.returncode == 1
    assert float(figures["well_edge_min_um"]) == pytest.approx(distance, abs=0.002)
    assert figures["well_edge_violations"] == "1"
    assert figures["lu_b_violations"] == "0"
    assert "Well edge violation: P+ area" in done.stdout


def test_no_pmos_fails(tmp_path):
    shapes = base_shapes()
    del shapes[PSD]
    done, _ = run(write_layout(tmp_path / "case.gds", shapes))
    assert done.returncode == 2
    assert "no P+ active inside NWell" in done.stderr


# WIDE-METAL SPACING
# layer, rule, line width, run, space, neighbour run, smallest space printed, violations
SPACING_CASES = [
    ("Metal1", "e", 0.5, 5, 0.20, None, "0.200", 1),
    ("Metal1", "e", 0.5, 5, 0.22, None, "0.220", 0),
    ("Metal1", "e", 0.3, 5, 0.20, None, "none", 0),
    ("Metal1", "e", 0.5, 5, 0.20, 1.0, "none", 0),
    ("Metal1", "f", 12, 20, 0.5, None, "0.500", 1),
    ("Metal1", "f", 12, 20, 0.6, None, "0.600", 0),
    ("Metal1", "f", 10, 20, 0.5, None, "none", 0),
    ("TopMetal2", "bR", 6, 60, 4.5, None, "4.500", 1),
    ("TopMetal2", "bR", 6, 60, 5.0, None, "5.000", 0),
    ("TopMetal2", "bR", 5, 60, 4.5, None, "none", 0),
    ("TopMetal2", "bR", 6, 60, 4.5, 50.0, "none", 0),
]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING_CASES += [
        (name, "e", 0.5, 5, 0.23, None, "0.230", 1),
        (name, "e", 0.5, 5, 0.24, None, "0.240", 0),
        (name, "e", 0.39, 5, 0.23, None, "none", 0),
        (name, "f", 12, 20, 0.5, None, "0.500", 1),
        (name, "f", 12, 20, 0.6, None, "0.600", 0),
    ]


@pytest.mark.parametrize("name, rule, width, length, space, neighbour_length, smallest, violations", SPACING_CASES)
def test_wide_metal_spacing(tmp_path, name, rule, width, length, space, neighbour_length, smallest, violations):
    neighbour = 2.0 if name == "TopMetal2" else 0.2
    done, figures = check(tmp_path, {METALS[name]: pair(width, length, space, neighbour, neighbour_length)})
    assert done.returncode == (1 if violations else 0), done.stdout + done.stderr
    prefix = PREFIXES[name]
    assert figures[f"{prefix}_{rule.lower()}_min_space_um"] == smallest
    assert figures[f"{prefix}_{rule.lower()}_violations"] == str(violations)
    assert figures["metal_spacing_violations"] == str(violations)
    assert figures["lu_b_violations"] == "0"
    assert (f"{prefix.upper()}.{rule} violation" in done.stdout) == bool(violations)

    # Every other layer keeps only its narrow line.
    for other, other_prefix in PREFIXES.items():
        if other != name:
            assert figures[f"{other_prefix}_{'br' if other == 'TopMetal2' else 'e'}_min_space_um"] == "none"


# CHECKS THAT CANNOT RUN
@pytest.mark.parametrize("layer", [ACTIV, PSD, NWELL, METALS["Metal3"], METALS["TopMetal2"]])
def test_missing_layer_fails(tmp_path, layer):
    done, _ = check(tmp_path, drop=[layer])
    assert done.returncode == 2
    assert f"layer {layer[0]}/{layer[1]}" in done.stderr


def test_metals_left_out_are_not_required(tmp_path):
    done, figures = check(tmp_path, drop=[METALS["TopMetal2"]], options=["--metals", "Metal1", "Metal2"])
    assert done.returncode == 0, done.stderr
    assert "m3_e_min_space_um" not in figures and "tm2_br_min_space_um" not in figures


def test_no_nplus_fails(tmp_path):
    shapes = base_shapes()
    shapes[ACTIV] = [(30, 0, 31, 1)]
    done, _ = run(write_layout(tmp_path / "case.gds", shapes))
    assert done.returncode == 2
    assert "no N+ active" in done.stderr


def test_missing_cell_fails(tmp_path):
    done, _ = run(write_layout(tmp_path / "case.gds", base_shapes()), "ring")
    assert done.returncode == 2
    assert "no cell ring" in done.stderr


def test_missing_file_fails(tmp_path):
    done, _ = run(tmp_path / "absent.gds")
    assert done.returncode == 2


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(write_layout(tmp_path / "case.gds", base_shapes()).read_bytes()[:300])
    done, _ = run(garbled)
    assert done.returncode == 2
    assert "lu_b_violations" not in done.stdout
