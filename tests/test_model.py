import os
import shutil

import pytest

from lubtick import model


def test_quadratic_recovers_known_coefficients():
    law = lambda temp: 0.5 - 1.2e-3 * (temp - 27) + 4e-6 * (temp - 27) ** 2
    points = [(temp, law(temp)) for temp in (-40, 27, 125)]
    c0, c1, c2 = model.anchored_quadratic(points, 27)
    assert c0 == pytest.approx(0.5, abs=1e-12)
    assert c1 == pytest.approx(-1.2e-3, rel=1e-9)
    assert c2 == pytest.approx(4e-6, rel=1e-9)


def test_quadratic_holds_the_anchor_exactly():
    points = [(-40, 1.0), (27, 2.0), (60, 2.5), (125, 1.5)]
    c0, _, _ = model.anchored_quadratic(points, 60)
    assert c0 == 2.5


def test_quadratic_refuses_too_few_points():
    with pytest.raises(model.ModelError):
        model.anchored_quadratic([(27, 1.0), (125, 2.0)], 27)
    with pytest.raises(model.ModelError):
        model.anchored_quadratic([(-40, 1.0), (125, 2.0), (0, 3.0)], 27)


def test_square_law_recovers_known_device():
    k, threshold = 2e-5, 0.35
    current = lambda drive: k * (drive - threshold) ** 2
    fitted_k, fitted_threshold = model.square_law(0.70, current(0.70), 0.75, current(0.75))
    assert fitted_k == pytest.approx(k, rel=1e-9)
    assert fitted_threshold == pytest.approx(threshold, rel=1e-9)


def test_square_law_catches_swapped_currents():
    current = lambda drive: 2e-5 * (drive - 0.35) ** 2
    with pytest.raises(model.ModelError):
        model.square_law(0.70, current(0.75), 0.75, current(0.70))
    with pytest.raises(model.ModelError):
        model.square_law(0.70, 0.0, 0.75, current(0.75))


def test_swing_follows_the_tpc_equation():
    params = {"t0_c": 27.0, "vreg_v": 1.2, "k_div": 1.767, "rl_rg": 0.32, "rl_rp": 5.0, "sen_vreg": 0.1,
              "sen_0": 0.40, "sen_1": -1e-3, "sen_2": 0.0, "off_0": 1e-3, "off_1": 0.0, "off_2": 0.0,
              "ptat_0": 1.4, "ptat_1": 0.0, "ptat_2": 0.0}
    expected = 1.767 * (0.40 - 1e-3) + 5.0 * 1.4 * model.thermal_voltage(27.0) - 0.32 * 1.2
    assert model.swing(params, 1.2, 27.0) == pytest.approx(expected, rel=1e-12)
    hotter = model.swing(params, 1.2, 37.0) - expected
    assert hotter == pytest.approx(1.767 * -1e-2 + 5.0 * 1.4 * 10 * model.BOLTZMANN / model.CHARGE, rel=1e-9)


STRINGS = {"rl": ("IPTAT", "VCOMP"), "ru": ("VREG", "IPTAT"), "rg": ("IPTAT", "VSS")}


def test_resistor_copies_take_the_geometry_from_the_netlist():
    netlist = (".subckt tpc VREG IPTAT VCOMP VSS\nXRl1 IPTAT l1 VSS rppd w=1u l=40u b=0  ; Rl\nXRl2 l1 VCOMP VSS tpc_unit4\n"
               "XRu VREG IPTAT VSS rppd w=1u l=99.72u b=24\nXRg1 IPTAT g1 VSS tpc_unit4\nXRg2 g1 VSS VSS tpc_unit4\n"
               "XRd VSS VSS VSS rppd w=1u l=40u b=0\nXMout VCOMP g1 VSS VSS sg13_hv_nmos w=4u l=1u\n.ends tpc\n"
               ".subckt tpc_unit4 A B VSS\nXR1 A n1 VSS rppd w=1u l=40u b=0\nXR2 n1 B VSS rppd w=1u l=40u b=0\n.ends tpc_unit4\n"
               ".subckt other A\nXRl A 0 0 rppd w=9u l=9u b=0\n.ends other\n")
    lines, prints = model.resistor_copies(netlist, "tpc", STRINGS)
    assert "Xr_tpc_rl_XRl1 r_tpc_rl_iptat r_tpc_rl_l1 0 rppd w=1u l=40u b=0" in lines
    assert "Xr_tpc_rl_XRl2 r_tpc_rl_l1 r_tpc_rl_vcomp 0 tpc_unit4" in lines
    assert "rppd w=1u l=99.72u b=24" in lines and "w=9u" not in lines
    assert "Vr_tpc_rg r_tpc_rg_iptat 0 1" in lines and "Vr_tpc_rg_end" not in lines
    assert "Vr_tpc_rl_end r_tpc_rl_vcomp 0 0" in lines
    assert "XRd" not in lines and "XMout" not in lines
    assert "r_tpc_ru" in prints


def test_resistor_copies_find_strings_of_an_extraction():
    # The extractor renames every device and inner node
    netlist = (".subckt tpc VREG IPTAT VCOMP VSS\nX0 net_4 VCOMP VSS rppd l=40u w=1u\nX1 VREG IPTAT VSS rppd l=40u w=1u\n"
               "X2 IPTAT net_4 VSS rppd l=40u w=1u\nX3 IPTAT net_9 VSS rppd l=0.32m w=1u\nX4 net_9 VSS VSS rppd l=0.32m w=1u\n"
               "X5 VSS VSS VSS rppd l=40u w=1u\n.ends\n")
    lines, _ = model.resistor_copies(netlist, "tpc", STRINGS)
    assert "Xr_tpc_rl_X0 r_tpc_rl_net_4 r_tpc_rl_vcomp 0 rppd l=40u w=1u" in lines
    assert "Xr_tpc_rl_X2 r_tpc_rl_iptat r_tpc_rl_net_4 0 rppd l=40u w=1u" in lines
    assert "Xr_tpc_rg_X4" in lines and "X5" not in lines


def test_resistor_copies_fail_without_the_string():
    netlist = ".subckt tpc VREG IPTAT VCOMP VSS\nX1 VREG IPTAT VSS rppd l=40u w=1u\n.ends\n"
    with pytest.raises(model.ModelError, match="no resistor strings from IPTAT to VCOMP"):
        model.resistor_copies(netlist, "tpc", STRINGS)
    with pytest.raises(model.ModelError, match="no subcircuit ptat"):
        model.resistor_copies(netlist, "ptat", STRINGS)


def test_parameter_file_round_trip(tmp_path):
    params = {"vreg_v": 1.19876, "cring_1": -2.5e-13}
    path = tmp_path / "model.plusargs"
    path.write_text("\n".join(model.plusargs(params)) + "\n")
    assert model.read_params(path) == pytest.approx(params, rel=1e-8)


def test_model_refuses_a_missing_parameter(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    program = model.compile_model(tmp_path)
    with pytest.raises(model.ModelError, match="t0_c"):
        model.run_model(program, {}, 3.3, 27.0)


def test_model_runs_at_its_own_equation(tmp_path):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    params = {"t0_c": 27.0, "vreg_v": 1.2, "vreg_good_v": 0.6, "vreg_fall_us": 1.0, "bias_us": 2.0, "soft_us": 2.0,
              "ptat_us": 3.0, "por_us": 4.0, "k_div": 1.0, "rl_rg": 0.0, "rl_rp": 0.0, "sen_vreg": 0.0}
    params |= {f"{name}_{order}": 0.0 for name in ("sen", "off", "ptat", "beta", "vt", "vtn", "ktail", "cring", "cslope")
               for order in (0, 1, 2)}
    params |= {"sen_0": 0.75, "beta_0": 2e-5, "vt_0": 0.35, "vtn_0": 0.5, "ktail_0": 1e-4, "cring_0": 1e-13,
               "dv_0": 0.75}
    lines = model.run_model(model.compile_model(tmp_path), params, 3.3, 27.0)
    found = model.parse_output(lines)
    expected_mhz = 2e-5 * 0.4 ** 2 / (2 * 3 * 1e-13 * 0.75) / 1e6
    assert found["model_freq_mhz"] == pytest.approx(expected_mhz, rel=1e-4)
    assert found["model_vcomp_v"] == pytest.approx(0.45, abs=1e-9)
    assert found["model_cycles"] == 64
    assert found["model_violations"] == 0
    # bias 2 us, ptat 3 us after it, por_n 4 us later, then 64 cycles and one more fall
    assert found["model_ready_us"] == pytest.approx(9.0 + 64 / expected_mhz, abs=0.1)


FAKE_NGSPICE = """#!/bin/sh
# Stands in for ngspice: half of an echoed line, a note on stderr, then the rest of the line.
printf 'Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\\n'
printf 'r_pt'
printf 'Note: Starting dynamic gmin stepping\\n' >&2
printf 'at_xrp4 = 8177.08\\n'
printf '%s' "$FAKE_STDERR" >&2
"""


def fake_ngspice(tmp_path, monkeypatch, stderr=""):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE_NGSPICE)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_STDERR", stderr)


def test_deck_values_survive_a_note_on_stderr(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    values = model.run_deck("deck", "title\n.end\n", tmp_path, 27.0)
    assert values["r_ptat_xrp4"] == pytest.approx(8177.08)


def test_deck_error_on_stderr_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: no such vector vdiff\n")
    with pytest.raises(model.ModelError, match="ngspice failed"):
        model.run_deck("deck", "title\n.end\n", tmp_path, 27.0)


def test_deck_at_another_temperature_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch)
    with pytest.raises(model.ModelError, match="not 125 C"):
        model.run_deck("deck", "title\n.end\n", tmp_path, 125.0)
