#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lubtick.model import (PD_FALL, PD_RISE, STAGES, TAILS, ModelError, anchored_quadratic, compile_model,  # noqa: E402
                           deck_text, need, parse_output, plusargs, resistor_copies, run_deck, run_model, square_law, swing,
                           thermal_voltage)

DC_TEMPS = (-40.0, 27.0, 125.0)
VREG_STEP = 0.01
VCOMP_STEP = 0.015
TPC_RESISTORS = {"rl": ("IPTAT", "VCOMP"), "ru": ("VREG", "IPTAT"), "rg": ("IPTAT", "VSS")}
PTAT_RESISTORS = {"rp": ("VREG", "RP")}


def fit_sequence(values):
    """Wake timing from the sequence deck, in microseconds from PD falling."""
    vreg, t_bias, t_good, t_ptat, t_por, t_vreg, vreg_good, t_off = need(
        values, ["vreg_fin", "t_bias", "t_good", "t_ptat", "t_por", "t_vreg", "vreg_good_v", "t_off"], "sequence deck")
    if not 0 < vreg_good < vreg:
        raise ModelError(f"sequence deck: VREG detector at {vreg_good:.3f} V against VREG {vreg:.3f} V")
    off_us = (t_off - PD_RISE) * 1e6
    return {
        "vreg_v": vreg,
        "vreg_good_v": vreg_good,
        "vreg_fall_us": off_us / math.log(vreg / vreg_good),
        "bias_us": (t_bias - PD_FALL) * 1e6,
        "soft_us": (t_vreg - t_bias) * 1e6 / 0.9,
        "ptat_us": (t_ptat - t_bias) * 1e6,
        "por_us": (t_por - max(t_good, t_ptat)) * 1e6,
    }


def main():
    parser = argparse.ArgumentParser(description="Fit the real-number model to block simulations at one corner and "
                                     "compare its frequency with the transistors'")
    parser.parse_args()
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    t0, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    temps = sorted({*DC_TEMPS, t0})

    # WAKE SEQUENCE
    params = {"t0_c": t0}
    params |= fit_sequence(run_deck("sequence", deck_text("sequence.sp", header, netlist), folder, t0))
    vreg = params["vreg_v"]

    # TPC AT DC
    netlist_text = netlist.read_text()
    tpc_lines, tpc_prints = resistor_copies(netlist_text, "tpc", TPC_RESISTORS)
    ptat_lines, ptat_prints = resistor_copies(netlist_text, "tpc", PTAT_RESISTORS)
    tokens = {"VREG": f"{vreg:.6f}", "VREG_HIGH": f"{vreg + VREG_STEP:.6f}",
              "RESISTORS": tpc_lines + "\n" + ptat_lines, "RESISTOR_PRINTS": tpc_prints + "\n" + ptat_prints}
    sensor, offset, gain = [], [], []
    for temp in temps:
        values = run_deck(f"tpc_dc_{temp:g}", deck_text("tpc_dc.sp", header, netlist, temp, tokens), folder, temp)
        sen, off, iptat, sen_high = need(values, ["sensor_v", "offset_v", "iptat_a", "sensor_high_v"], f"tpc deck at {temp:g} C")
        rl, ru, rg = need(values, [f"r_tpc_{name}" for name in TPC_RESISTORS], f"tpc deck at {temp:g} C")
        rp, = need(values, [f"r_tpc_{name}" for name in PTAT_RESISTORS], f"tpc deck at {temp:g} C")
        sensor.append((temp, sen))
        offset.append((temp, off))
        gain.append((temp, iptat * rp / thermal_voltage(temp)))
        if temp == t0:
            params |= {"k_div": 1 + rl / ru + rl / rg, "rl_rg": rl / rg, "rl_rp": rl / rp,
                       "sen_vreg": (sen_high - sen) / VREG_STEP}
            tpc_vcomp = values.get("vcomp_v", math.nan)
    for name, points in (("sen", sensor), ("off", offset), ("ptat", gain)):
        params |= dict(zip((f"{name}_0", f"{name}_1", f"{name}_2"), anchored_quadratic(points, t0)))

    # RING AND REPLICA LOOP
    # At each temperature the ring is taken 15 mV either side of the vcomp that the TPC equation gives
    # there: held by its start switch at DC for the load and tail laws, and running for the charge per volt.
    # The charge per volt moves by about 8% from -40 to 125 C, because the gate loads' inversion over the
    # swing follows their threshold, so it is fitted at every temperature like the DC laws.
    dv_0 = swing(params, vreg, t0)
    fits = {name: [] for name in ("beta", "vt", "vtn", "ktail", "cring", "cslope")}
    for temp in temps:
        predicted = vreg - swing(params, vreg, temp)
        vcomp_low, vcomp_high = predicted - VCOMP_STEP, predicted + VCOMP_STEP
        dv_low, dv_high = vreg - vcomp_low, vreg - vcomp_high
        tokens = {"VREG": f"{vreg:.6f}", "VCOMP_LOW": f"{vcomp_low:.6f}", "VCOMP_HIGH": f"{vcomp_high:.6f}"}
        values = run_deck(f"ring_dc_{temp:g}", deck_text("ring_dc.sp", header, netlist, temp, tokens), folder, temp)
        i_low, i_high, vcs_low, vcs_high = need(values, ["icore_low_a", "icore_high_a", "vcs_low_v", "vcs_high_v"],
                                                f"ring DC deck at {temp:g} C")
        i_low, i_high = i_low / TAILS, i_high / TAILS
        beta, vt = square_law(dv_high, i_high, dv_low, i_low)
        ktail, vtn = square_law(vcs_high, i_high, vcs_low, i_low)

        values = run_deck(f"ring_tran_{temp:g}", deck_text("ring_tran.sp", header, netlist, temp, tokens), folder, temp)
        f_low, f_high = need(values, ["freq_low_hz", "freq_high_hz"], f"ring transient deck at {temp:g} C")
        cap_low = i_low / (2 * STAGES * f_low * dv_low)
        cap_high = i_high / (2 * STAGES * f_high * dv_high)
        slope = (cap_high - cap_low) / (dv_high - dv_low)
        cap = (cap_low + cap_high) / 2 + slope * (dv_0 - (dv_low + dv_high) / 2)
        for name, value in zip(fits, (beta, vt, vtn, ktail, cap, slope)):
            fits[name].append((temp, value))
    params["dv_0"] = dv_0
    for name, points in fits.items():
        params |= dict(zip((f"{name}_0", f"{name}_1", f"{name}_2"), anchored_quadratic(points, t0)))

    # TRANSISTORS IN CLOSED LOOP
    values = run_deck("core_tran", deck_text("core_tran.sp", header, netlist, t0, {"VREG": f"{vreg:.6f}"}), folder, t0)
    f_core, vcomp_core = need(values, ["freq_hz", "vcomp_v"], "closed-loop core deck")

    # MODEL
    (folder / "model.plusargs").write_text("\n".join(plusargs(params)) + "\n")
    (folder / "model_fit.json").write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER"), "vdd": vdd,
                                                       "params": params, "tpc_vcomp_dc_v": tpc_vcomp}, indent=1) + "\n")
    program = compile_model(folder)
    lines = run_model(program, params, vdd, t0)
    model = parse_output(lines)
    f_model, vcomp_model, ready_us, violations = need(
        model, ["model_freq_mhz", "model_vcomp_v", "model_ready_us", "model_violations"], "model run")

    print(f"freq_mhz = {f_core / 1e6:.6f}")
    print(f"model_freq_mhz = {f_model:.6f}")
    print(f"freq_error_pct = {100 * abs(f_model * 1e6 / f_core - 1):.4f}")
    print(f"vcomp_error_mv = {1000 * (vcomp_model - vcomp_core):.3f}")
    print(f"model_ready_us = {ready_us:.4f}")
    print(f"model_violations = {violations:g}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
