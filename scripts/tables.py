#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lubtick import kit  # noqa: E402

WIDTH = 10e-6
DEVICES = {
    "sg13_lv_nmos": {"sign": 1, "vds": 0.6, "vmax": 1.2, "lengths": [0.13, 0.3, 0.5, 1, 2, 4]},
    "sg13_lv_pmos": {"sign": -1, "vds": 0.6, "vmax": 1.2, "lengths": [0.13, 0.3, 0.5, 1, 2, 4]},
    "sg13_hv_nmos": {"sign": 1, "vds": 1.65, "vmax": 3.3, "lengths": [0.45, 1, 2, 4]},
    "sg13_hv_pmos": {"sign": -1, "vds": 1.65, "vmax": 3.3, "lengths": [0.45, 1, 2, 4]},
}
COLUMNS = ["vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz", "vth", "cgg_per_um"]


def sweep(device, length, temp, folder):
    spec = DEVICES[device]
    sign = spec["sign"]
    probe = f"@n.xm1.n{device}"
    deck = f"""* {device} L={length}u gm/ID sweep
{kit.header(temp=temp)}
XM1 d g 0 0 {device} w={WIDTH * 1e6:g}u l={length:g}u ng=1 as={WIDTH * 0.34e-6:.4g} ad={WIDTH * 0.34e-6:.4g} ps={2 * (WIDTH + 0.34e-6):.4g} pd={2 * (WIDTH + 0.34e-6):.4g}
VG g 0 0
VD d 0 {sign * spec['vds']}
.control
save {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth] v(g)
dc VG 0 {sign * spec['vmax']} {sign * 0.01}
wrdata table.txt v(g) {probe}[ids] {probe}[gm] {probe}[gds] {probe}[cgg] {probe}[vth]
.endc
.end
"""
    kit.run(deck, folder)
    rows = []
    for line in (Path(folder) / "table.txt").read_text().split("\n"):
        words = line.split()
        if len(words) < 12:
            continue
        vgs, ids, gm, gds, cgg, vth = (float(words[i]) for i in (1, 3, 5, 7, 9, 11))
        ids, vgs = abs(ids), abs(vgs)
        if ids < 1e-12:
            continue
        rows.append([vgs, ids / (WIDTH * 1e6), gm / ids, gm / max(gds, 1e-15), gm / (6.2832 * max(cgg, 1e-18)),
                     abs(vth), cgg / (WIDTH * 1e6)])
    return rows


def main():
    parser = argparse.ArgumentParser(description="gm/ID sizing tables of the kit's MOS devices, from ngspice DC sweeps")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    out = Path(args.out)
    for device, spec in DEVICES.items():
        for length in spec["lengths"]:
            name = f"{device}_L{length:g}u_T{args.temp:g}"
            rows = sweep(device, length, args.temp, out / "runs" / name)
            if not rows:
                raise SystemExit(f"no points for {name}")
            kit.write_table(out / f"{name}.csv", COLUMNS, rows)
            print(f"{name}: {len(rows)} points")


if __name__ == "__main__":
    main()
