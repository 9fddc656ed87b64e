#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lubtick import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ["tt", "ss", "ff"]
VCOMP = [0.30, 0.34, 0.38, 0.42, 0.46, 0.50]
STAGES = 3
FIRST, LAST = 8, 20
COLUMNS = ["vcomp", "freq_hz", "stage_delay_s", "swing_v", "vreg_ua"]


def sweep(process, temp, folder):
    cells = "".join((ROOT / "cells" / f"{name}.spice").read_text() for name in ("replica_amp", "osc_core"))
    steps = []
    for index, vcomp in enumerate(VCOMP):
        if index:
            steps.append(f"alterparam vcomp_set={vcomp}\nreset\n")
        steps.append(f"""tran 1n 8u 0 1n
let vdiff = v(outp) - v(outn)
meas tran first when vdiff=0.1 rise={FIRST}
meas tran last when vdiff=0.1 rise={LAST}
meas tran high max v(outp) from=$&first to=$&last
meas tran low min v(outp) from=$&first to=$&last
meas tran ireg avg i(vreg) from=$&first to=$&last
echo "row {vcomp} $&first $&last $&high $&low $&ireg"
""")
    deck = f"""* ring delay, {process} at {temp} C
{kit.header(process=process, temp=temp)}
.option reltol=1e-4 method=gear
.param vcomp_set={VCOMP[0]}
{cells}
Vdd vdd 0 3.3
Vreg vreg 0 1.2
Irep ib 0 2u
Vcomp vcomp_source 0 {{vcomp_set}}
Rcomp vcomp_source vcomp 10k
Xrep vdd 0 vreg ib vcomp vrep vcs replica_amp
Xosc vreg 0 vcs vctrl vrep outp outn osc_core
XMlp 0 outp 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMln 0 outn 0 0 sg13_lv_nmos w=1.5u l=1.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.control
save v(outp) v(outn) i(vreg)
{"".join(steps)}
.endc
.end
"""
    log = kit.run(deck, folder)
    rows = []
    for words in re.findall(r"^row (.+)$", log, re.M):
        vcomp, first, last, high, low, ireg = (float(word) for word in words.split())
        freq = (LAST - FIRST) / (last - first)
        rows.append([vcomp, freq, 1 / (2 * STAGES * freq), high - low, -ireg * 1e6])
    if len(rows) != len(VCOMP):
        raise SystemExit(f"{folder}: {len(rows)} of {len(VCOMP)} points measured")
    return rows


def main():
    parser = argparse.ArgumentParser(description="delay tables of the ring, from ngspice transients with vcomp forced")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    out = Path(args.out)
    for process in PROCESSES:
        name = f"ring_{process}_T{args.temp:g}"
        rows = sweep(process, args.temp, out / "runs" / name)
        kit.write_table(out / f"{name}.csv", COLUMNS, rows)
        print(f"{name}: " + " ".join(f"{row[0]:.2f} V {row[1] / 1e6:.2f} MHz" for row in rows))


if __name__ == "__main__":
    main()
