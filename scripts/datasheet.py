#!/usr/bin/env python3
import argparse
import csv
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lubtick import measure  # noqa: E402

FIGURES = [
    ("freq_max", "Frequency", "MHz"),
    ("duty", "Duty cycle", "%"),
    ("ready_time", "PD falling to READY", "us"),
    ("ready_accuracy", "Period error after READY", "%"),
    ("function", "Invariant breaches", ""),
    ("vreg_ripple", "VREG ripple at the CLK edges", "mV"),
    ("regulator_margin", "Regulator phase margin", "deg"),
    ("tpc_margin", "TPC phase margin", "deg"),
    ("replica_margin", "Replica phase margin", "deg"),
]


def read_values(path):
    values = defaultdict(dict)
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                values[row["row"]][row["where"]] = float(row["value"])
            except ValueError:
                values[row["row"]][row["where"]] = float("nan")
    return values


# README RESULTS
# (label, specification, row, figure of the clock bench at tt or None, unit, which end is the worst)
README_ROWS = [
    ("Duty cycle", "45 to 55%", "duty", "duty_pct", "%", "both"),
    ("PD falling to READY", "at most 25 us", "ready_time", "ready_us", " us", "max"),
    ("Period error after READY", "at most 2%", "ready_accuracy", "ready_error_pct", "%", "max"),
    ("CLK and READY invariant breaches", "0", "function", "violations", "", "max"),
    ("Regulator phase margin", "at least 45 deg", "regulator_margin", None, " deg", "min"),
    ("TPC loop phase margin", "at least 45 deg", "tpc_margin", None, " deg", "min"),
    ("Replica loop phase margin", "at least 45 deg", "replica_margin", None, " deg", "min"),
    ("Frequency change per change of VBG at tt (project row)", "at most 0.5 %/%", "vbg_sensitivity", None, " %/%", "max"),
    ("i_ptat against 1/Rp between the rppd corners at ss (project row)", "within 0.3%", "iptat_rp_ratio", None, "%", "max"),
]
FLOW_ROWS = ["flow_violations", "flow_setup_slow", "flow_hold_slow", "flow_setup_fast", "flow_hold_fast"]
README_START = "<!-- results: written by scripts/datasheet.py --readme from the run named above -->"
README_END = "<!-- end of results -->"


def typical_figures(run):
    """The clock bench's figures at tt, 3.3 V, 27 C, from its post-processing log of NAME = VALUE lines."""
    log = Path(run) / "spec" / "clock" / "tt" / "post.log"
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.MULTILINE))
    if "ready_us" not in figures:
        raise SystemExit(f"{log} has no clock figures")
    return {key: float(value) for key, value in figures.items()}


def readme_table(run, values):
    """The README's table of results, from the run's report and tables."""
    report = json.loads((Path(run) / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    figures = report["figures"]
    typical = typical_figures(run)

    def met(name):
        return {"pass": "met", "fail": "not met"}.get(status.get(name), status.get(name, "not run"))

    def ends(name, kind):
        data = values[name]
        pick = max if kind == "max" else min
        where = pick(data, key=data.get)
        return data[where], where

    error = figures["freq_error_pct"]
    lines = [
        "| Figure | Limit | Typical | Worst | Met |",
        "|---|---|---|---|---|",
        f"| Frequency at tt, 3.3 V, 27 C | 7.68 to 8.32 MHz | {values['freq_typ']['tt']:.3f} MHz | - | {met('freq_typ')} |",
        f"| Untrimmed error over corners | within 7% | - | {error:.2f}% | {'met' if error <= 7 else 'not met'} |",
        f"| Error at the worst interior point of the compensation table, sf_lowrc, -20 C (project goal) | within 7% | - | "
        f"{figures['freq_interior_error_pct']:.2f}% | {'met' if figures['freq_interior_error_pct'] <= 7 else 'not met'} |",
        f"| Frequency sigma/mean under mismatch (30 samples at tt) | at most 1.5% | "
        f"{100 * figures['spec.freq_sigma']:.2f}% | - | {met('freq_sigma')} |",
    ]
    for label, limit, name, figure, unit, kind in README_ROWS:
        if kind == "both":
            low, _ = ends(name, "min")
            high, _ = ends(name, "max")
            worst = f"{low:.4g} to {high:.4g}{unit}"
        else:
            value, where = ends(name, kind)
            worst = f"{value:.4g}{unit} ({where})"
        middle = f"{typical[figure]:.4g}{unit}" if figure else "-"
        lines.append(f"| {label} | {limit} | {middle} | {worst} | {met(name)} |")
    lines.append(f"| Active VDD current at tt | at most 0.45 mA | {typical['active_ma']:.3f} mA | - | {met('active_current')} |")
    lines.append(f"| Power-down VDD current at ff, 3.6 V, 125 C | at most 2 uA | - | "
                 f"{figures['spec.pd_current']:.3g} uA | {met('pd_current')} |")
    agreement, where = ends("model_agreement", "max")
    lines.append(f"| Real-number model against transistors, frequency | within 1% | "
                 f"{values['model_agreement']['tt']:.3g}% | {agreement:.3g}% ({where}) | {met('model_agreement')} |")
    # The logic and flow benches run once, with no corners, so each of their rows has one value.
    once = {name: next(iter(values[name].values())) for name in ["logic_failures", "logic_unknowns", *FLOW_ROWS]}
    lines.append(f"| Wake logic: bench failures around the model, unknowns after reset | 0 | - | "
                 f"{once['logic_failures']:g}, {once['logic_unknowns']:g} | {met('logic_failures')}, {met('logic_unknowns')} |")
    flow = once
    lines.append(f"| Wake logic flow: routing violations, setup and hold slack at slow and fast (5% derate) | "
                 f"0, at least 0 ns | - | {flow['flow_violations']:g}, setup {flow['flow_setup_slow']:.3f} and "
                 f"{flow['flow_setup_fast']:.3f} ns, hold {flow['flow_hold_slow']:.3f} and {flow['flow_hold_fast']:.3f} ns | "
                 + ("met" if all(met(name) == "met" for name in FLOW_ROWS) else "not met") + " |")
    return lines


def write_readme(path, run, values):
    text = Path(path).read_text()
    if README_START not in text or README_END not in text:
        raise SystemExit(f"{path} has no results markers")
    head, rest = text.split(README_START, 1)
    _, tail = rest.split(README_END, 1)
    table = "\n".join(readme_table(run, values))
    Path(path).write_text(f"{head}{README_START}\n{table}\n{README_END}{tail}")
    print(f"wrote the results table of {path}")


def check_items(run, check):
    """The items of one check of a run's report; a run without them cannot be written up."""
    report = json.loads((Path(run) / "report.json").read_text())
    items = report["checks"].get(check, {}).get("items")
    if not items:
        raise SystemExit(f"{run}: the report has no items of {check}")
    return report["name"], items


def drawn_section(runs):
    """The checks of each drawn block's own sign-off run: DRC, LVS, extraction and its rows."""
    lines = ["", "## Drawn blocks", "", "| Block run | Check | Item | Status | Result |", "|---|---|---|---|---|"]
    for run in runs:
        for check in ("drc", "lvs", "pex", "spec"):
            name, items = check_items(run, check)
            for item in items:
                lines.append(f"| {name} | {check} | {item['name']} | {item['status']} | {item['text']} |")
    return lines


def faults_section(runs):
    """Each planted fault of the runs and the check that caught it, or did not."""
    lines = ["", "## Planted faults", "",
             "Each is a patch in `tests/faults/` that the sign-off applies to a copy of the project.", "",
             "| Run | Fault | Status | What the sign-off saw |", "|---|---|---|---|"]
    for run in runs:
        name, items = check_items(run, "faults")
        for item in items:
            status = "caught" if item["status"] == "pass" else item["status"]
            lines.append(f"| {name} | {item['name']} | {status} | {item['text']} |")
    return lines


# What the macro is and how it is used; the figures that follow come from the run.
OVERVIEW = [
    "Lubtick is an untrimmed 8 MHz clock source with no crystal: a three-stage differential ring oscillator",
    "whose swing is set by feedback temperature and process compensation (TPC), with a weak-inversion PTAT",
    "term, a ring start switch and a 64-cycle wake count before CLK and READY.",
    "",
    "## Pins and operating conditions",
    "",
    "| Pin | Direction | Level | Function |",
    "|---|---|---|---|",
    "| VDD | supply | 3.0 to 3.6 V | Only supply |",
    "| VSS | ground | 0 V | Ground and substrate |",
    "| VBG | input | 1.2 V | Bandgap voltage, draws no DC current |",
    "| PD | input | VDD CMOS | Power-down, active high, asynchronous |",
    "| CLK | output | 0 to VREG | Gated 8 MHz clock, for 200 fF and one core-supply buffer |",
    "| READY | output | 0 to VREG | High while CLK is valid |",
    "",
    "Junction temperature -40 to 125 C. CLK and READY are low in power-down; after PD falls, READY rises in a",
    "CLK low phase once 64 cycles of the settled ring have been counted, and CLK then gives only full phases.",
    "PD rising closes the gate in the next CLK low phase, so that the last high phase is whole, and READY falls with it.",
    "",
]


# The plots are made by their own commands, which name their runs in the plot or beside it.
CURVES = [
    "", "## Curves", "",
    "Frequency against temperature at tt, ss and ff from the real-number model's 1 K sweep, each corner with",
    "the fit at its own supply and temperature (`make model-sweep`, whose runs and check points against the",
    "transistors are in `doc/model_sweep.md`; plotted by `scripts/plot_model_sweep.py`). The dotted lines are",
    "the specification's 8 MHz plus and minus 4%.", "",
    "![Frequency against temperature](model_sweep.png)", "",
    "Wake-up from PD falling and PD rising in a high phase, the whole macro at tt from the clock bench of the",
    "run named in the plot (`scripts/plot_clock.py`).", "",
    "![Wake-up at typical](clock_tt.png)", "",
    "The drawn ring core osc_core, 268.5 by 72.2 um (`make layout-plot`).", "",
    "![osc_core layout](osc_core_layout.png)",
]


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run's tables.")
    parser.add_argument("run", help="the run's folder, such as build/signoff/lubtick")
    parser.add_argument("out", help="the datasheet to write")
    parser.add_argument("--name", required=True, help="how the run is named in the datasheet")
    parser.add_argument("--drawn", action="append", default=[],
                        help="the sign-off run of a drawn block, such as build/signoff/osc_core (repeatable)")
    parser.add_argument("--readme", help="also write the table of results between the markers of this README")
    args = parser.parse_args()

    spec = Path(args.run) / "spec"
    values = read_values(spec / "values.csv")
    typical = values["freq_typ"].get("tt")
    places = sorted({where for name, _, _ in FIGURES for where in values.get(name, {})},
                    key=lambda where: (where.split()[0], where))

    lines = [
        "# Lubtick datasheet",
        "",
        f"Generated by `scripts/datasheet.py` from the sign-off run {args.name}. The drawn ring core",
        "(osc_core) is simulated from its extraction, and every other block from its schematic with estimated",
        "wire loads. The rows, limits and status are the sign-off table of that run.",
        "",
    ] + OVERVIEW + [
        "## Sign-off table",
        "",
        (spec / "table.md").read_text().strip(),
        "",
        "## Figures at each corner and condition",
        "",
        "| Corner and condition | " + " | ".join(f"{label} ({unit})" if unit else label for _, label, unit in FIGURES) + " |",
        "|---|" + "---|" * len(FIGURES),
    ]
    for where in places:
        cells = [f"{values[name][where]:.4g}" if where in values.get(name, {}) else "" for name, _, _ in FIGURES]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")

    if typical:
        frequencies = {where: value for where, value in values["freq_max"].items()}
        where, worst = measure.worst(frequencies, typical)
        lines += ["", "## Untrimmed frequency error",
                  "", f"Against the typical of {typical:.4g} MHz, the worst frequency is {worst:.4g} MHz at {where},",
                  f"an error of {100 * (worst / typical - 1):+.1f}% against the specification's 7%."]
    sensitivity = values.get("vbg_sensitivity", {}).get("tt")
    if sensitivity is None:
        raise SystemExit("the run has no vbg_sensitivity at tt")
    lines += ["", "## Bandgap voltage",
              "", f"The frequency moves by {sensitivity:.3g}% for each 1% of VBG at tt, 27 C (row vbg_sensitivity: the core",
              "bench with VREG at 1.188 and 1.212 V in place of the regulator). The specification's error is taken",
              "with VBG at 1.2 V."]
    lines += drawn_section(args.drawn) + faults_section([args.run, *args.drawn]) + CURVES
    Path(args.out).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.out}")
    if args.readme:
        write_readme(args.readme, args.run, values)


if __name__ == "__main__":
    main()
