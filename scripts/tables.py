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

# The kit's sg13_lv models change with the width of one finger, so the tables above are taken at the
# 10 um finger that the cells draw, and this sweep shows how far Vgs moves with the finger width.
FINGER_WIDTHS = [1, 2, 5, 10, 20, 30, 50, 100, 200]
FINGER_CURRENTS = [10e-9, 1e-6]
FINGER_LENGTHS = [1, 4]
FINGER_COLUMNS = ["finger_um", "length_um", "id_per_um", "vgs_lv_nmos", "vgs_lv_pmos", "vgs_hv_nmos", "vgs_hv_pmos"]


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


def finger_sweep(temp, folder):
    """Diode-connected single fingers of each device at a fixed current per micron of width."""
    devices = ["sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"]
    lines = []
    for index, device in enumerate(devices):
        if DEVICES[device]["sign"] > 0:
            lines.append(f"XM{index} dn{index} dn{index} 0 0 {device} w=10u l=1u ng=1")
            lines.append(f"I{index} vsup dn{index} 1u")
        else:
            lines.append(f"XM{index} dp{index} dp{index} 0 0 {device} w=10u l=1u ng=1")
            lines.append(f"I{index} dp{index} 0 1u")
    deck = [f"* Vgs against finger width", kit.header(temp=temp), "Vsup vsup 0 3.3", *lines, ".control"]
    for length in FINGER_LENGTHS:
        for width in FINGER_WIDTHS:
            for current in FINGER_CURRENTS:
                for index, device in enumerate(devices):
                    deck.append(f"alter @n.xm{index}.n{device}[w] = {width}u")
                    deck.append(f"alter @n.xm{index}.n{device}[l] = {length}u")
                    deck.append(f"alter i{index} dc = {current * width:.6g}")
                deck.append("op")
                deck.append(f'echo "finger {width} {length} {current:.6g} $&v(dn0) $&v(dp1) $&v(dn2) $&v(dp3)"')
    deck += [".endc", ".end", ""]
    log = kit.run("\n".join(deck), folder)
    rows = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 8 and words[0] == "finger":
            width, length, current, nmos, pmos, hv_nmos, hv_pmos = (float(word) for word in words[1:])
            rows.append([width, length, current, nmos, -pmos, hv_nmos, -hv_pmos])
    if len(rows) != len(FINGER_WIDTHS) * len(FINGER_CURRENTS) * len(FINGER_LENGTHS):
        raise SystemExit(f"finger sweep: {len(rows)} points in {folder}")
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
    rows = finger_sweep(args.temp, out / "runs" / f"finger_T{args.temp:g}")
    kit.write_table(out / f"finger_width_T{args.temp:g}.csv", FINGER_COLUMNS, rows)
    print(f"finger_width_T{args.temp:g}: {len(rows)} points")


if __name__ == "__main__":
    main()
