#!/usr/bin/env python3
"""Frequency against temperature at tt, slow and fast, from the model's 1 K sweep (doc/model_sweep.csv)."""
import argparse
import csv
import tomllib
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [("tt", "tt, 3.3 V"), ("slow", "ss, 3.0 V"), ("fast", "ff, 3.6 V")]
POINTS = 166  # -40 to 125 C in 1 K steps
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "lubtick.limits.toml"


def read_sweep(path):
    sweep = defaultdict(list)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            sweep[row["corner"]].append((float(row["temp_c"]), float(row["freq_mhz"])))
    for corner, _ in CORNERS:
        if len(sweep[corner]) != POINTS:
            raise SystemExit(f"{path}: {len(sweep[corner])} points at {corner}, not {POINTS}")
    return sweep


def stretch_window():
    """The lowest and highest frequency of the stretch rows freq_min and freq_max."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    try:
        return rows["freq_min"]["min"], rows["freq_max"]["max"]
    except KeyError as missing:
        raise SystemExit(f"{LIMITS}: no {missing} in the frequency rows") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="the sweep, as scripts/model_records.py sweep writes it")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="names the runs that made the sweep")
    args = parser.parse_args()
    sweep = read_sweep(args.csv)

    figure, axes = plt.subplots(figsize=(7, 4), dpi=90)
    for corner, label in CORNERS:
        temps, freqs = zip(*sorted(sweep[corner]))
        axes.plot(temps, freqs, label=label)
    for limit in stretch_window():
        axes.axhline(limit, color="grey", linestyle=":", linewidth=1)
    axes.axhline(8.0, color="grey", linewidth=0.5)
    axes.set_xlim(-40, 125)
    axes.set_ylim(7.5, 8.5)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Frequency (MHz)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
