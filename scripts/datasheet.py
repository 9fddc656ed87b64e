#!/usr/bin/env python3
import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lubtick import measure  # noqa: E402

UNITS = {"mhz": "MHz", "pct": "%", "us": "us", "ns": "ns", "mv": "mV", "ma": "mA", "ua": "uA", "deg": "deg"}


class Missing(Exception):
    """The run or the configuration lacks something that the records are made from."""


# CONFIGURATION
def read_config(path):
    """The configuration with its included files, whose arrays of tables add up as signoff adds them."""
    path = Path(path)
    if not path.is_file():
        raise Missing(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(ROOT / name).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def with_unit(text, unit):
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def unit_of(figure):
    return UNITS.get(figure.rsplit("_", 1)[-1], "")


class Spec:
    """Rows, goals and corners of the configuration, and the words for their limits and conditions."""

    def __init__(self, path):
        config = read_config(path)
        self.path = path
        self.rows = {row["name"]: row for row in config.get("spec", [])}
        self.goals = {goal["figure"]: goal for goal in config.get("goal", [])}
        self.corners = {corner["name"]: corner for corner in config.get("corner", [])}
        self.benches = {bench["name"]: bench for bench in config.get("bench", [])}
        self.drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]

    def row(self, name):
        if name not in self.rows:
            raise Missing(f"{self.path} has no [[spec]] row {name}")
        return self.rows[name]

    def goal(self, figure):
        if figure not in self.goals:
            raise Missing(f"{self.path} has no [[goal]] {figure}")
        return self.goals[figure]

    def corner(self, name):
        if name not in self.corners:
            raise Missing(f"{self.path} has no [[corner]] {name}")
        return self.corners[name]

    def scale(self, name):
        """A sigma/mean row with no unit is shown in percent."""
        row = self.row(name)
        return (100, "%") if row.get("statistic") == "sigma/mean" and not row.get("unit") else (1, row.get("unit", ""))

    def limit(self, entry, scale=1, unit=""):
        low, high = entry.get("min"), entry.get("max")
        if low is not None and high is not None:
            return with_unit(f"{low * scale:g} to {high * scale:g}", unit)
        if low is not None:
            return with_unit(f"at least {low * scale:g}", unit)
        if high is not None:
            return "0" if high == 0 and not unit else with_unit(f"at most {high * scale:g}", unit)
        raise Missing(f"{self.path}: {entry.get('name', entry.get('figure'))} has no min or max")

    def row_limit(self, name):
        return self.limit(self.row(name), *self.scale(name))

    def goal_limit(self, figure):
        return self.limit(self.goal(figure), unit=unit_of(figure))

    def condition(self, name):
        """The process, supply and temperature of a row measured at one point, such as ff, 3.6 V, 125 C."""
        row = self.row(name)
        corners, at = row.get("corners", list(self.corners)), row.get("at", {})
        if len(corners) != 1 or any(isinstance(value, list) for value in at.values()):
            raise Missing(f"{self.path}: row {name} is not measured at one point")
        corner = self.corner(corners[0])
        return self.point(corner, at.get("vdd", corner["vdd"]), at.get("temp", corner["temp"]))

    def point(self, corner, vdd, temp):
        return f"{corner['process']}, {vdd} V, {temp} C"

    def span(self, key):
        """Every supply or temperature of the corners and of the rows' conditions, lowest and highest."""
        found = [corner[key] for corner in self.corners.values()]
        for row in self.rows.values():
            value = row.get("at", {}).get(key, [])
            found += value if isinstance(value, list) else [value]
        return min(found), max(found)

    def parameter(self, key):
        found = {corner.get("params", {}).get(key) for corner in self.corners.values()}
        if len(found) != 1 or None in found:
            raise Missing(f"{self.path}: the corners do not share one {key}")
        return found.pop()


def words(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


# RUN
def read_json(path):
    if not path.is_file():
        raise Missing(f"{path}: no such report; make datasheet needs a whole sign-off run")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise Missing(f"{path}: unreadable report ({error})") from None


def read_values(path):
    """{row: {where: [values]}} from the run's spec/values.csv."""
    if not path.is_file():
        raise Missing(f"{path}: no such table")
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for line, row in enumerate(csv.DictReader(handle), start=2):
            try:
                values[row["row"]][row["where"]].append(float(row["value"]))
            except (TypeError, ValueError, KeyError):
                raise Missing(f"{path}:{line}: unreadable value {row}") from None
    return values


def printed(path, names):
    """The named figures of a run's NAME = VALUE log."""
    if not path.is_file():
        raise Missing(f"{path}: no such log")
    found = dict(re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise Missing(f"{path} prints no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in names}
    except ValueError:
        raise Missing(f"{path}: a figure of {', '.join(names)} is not a number") from None


class Report:
    """The report of a sign-off run."""

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise Missing(f"{self.folder}: no such run folder")
        self.report = read_json(self.folder / "report.json")
        missing = [key for key in ("name", "verdict", "checks") if key not in self.report]
        if missing:
            raise Missing(f"{self.folder}/report.json has no {', '.join(missing)}")
        if self.report.get("not_run") or self.report.get("verdict") == "PARTIAL":
            raise Missing(f"{self.folder}: the run left out {', '.join(self.report.get('not_run') or ['some checks'])}")
        self.name = self.report["name"]

    def items(self, check):
        items = self.report["checks"].get(check, {}).get("items")
        if not items:
            raise Missing(f"{self.folder}: the report has no items of {check}")
        return items

    def status(self, check, name):
        found = [item["status"] for item in self.items(check) if item["name"] == name]
        if not found:
            raise Missing(f"{self.folder}: the report has no item {check}:{name}")
        return {"pass": "met", "fail": "not met"}.get(found[0], found[0])

    def figure(self, name):
        if name not in self.report.get("figures", {}):
            raise Missing(f"{self.folder}: the report has no figure {name}")
        return self.report["figures"][name]


class Run(Report):
    """The report of the macro's run, its tables and the folders of its bench runs."""

    def __init__(self, folder, spec):
        super().__init__(folder)
        self.spec = spec
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.table = self.folder / "spec" / "table.md"
        if not self.table.is_file():
            raise Missing(f"{self.table}: no such table")

    def row(self, name):
        if not self.values.get(name):
            raise Missing(f"{self.folder}: spec/values.csv has no row {name}")
        return self.values[name]

    def places(self, name):
        return list(self.row(name))

    def at(self, name, where):
        found = self.row(name).get(where)
        if not found:
            raise Missing(f"{self.folder}: spec/values.csv has no {name} at {where}")
        return found[0]

    def once(self, name):
        """The value of a row that its bench measures once, with no corners."""
        places = self.row(name)
        if len(places) != 1 or len(next(iter(places.values()))) != 1:
            raise Missing(f"{self.folder}: row {name} has more than one value")
        return next(iter(places.values()))[0]

    def ends(self, name):
        """(lowest, where) and (highest, where) of a row."""
        pairs = [(value, where) for where, found in self.row(name).items() for value in found]
        return min(pairs, key=lambda pair: pair[0]), max(pairs, key=lambda pair: pair[0])

    def worst(self, name):
        row = self.spec.row(name)
        low, high = self.ends(name)
        return low if "min" in row and "max" not in row else high

    def typical(self):
        """The point of the typical corner alone, where freq_typ is measured."""
        places = self.places("freq_typ")
        if len(places) != 1:
            raise Missing(f"{self.folder}: freq_typ is measured at {', '.join(places)}, not at one point")
        return places[0]

    def printed(self, bench, where, names):
        """Figures that one run of a bench printed: a deck's post-processing or a command."""
        settings = self.spec.benches.get(bench, {})
        log = "post.log" if "post" in settings else "command.log" if "command" in settings else "run.log"
        return printed(self.folder / "spec" / bench / re.sub(r"[^\w.+-]", "_", where) / log, names)

    def bench(self, row, bench, names):
        return {where: self.printed(bench, where, names) for where in self.places(row)}


# README RESULTS
# (label, row, figure of the clock bench at typical or None); {at} is the row's one point, {process} its corners'
README_ROWS = [
    ("Duty cycle", "duty", "duty_pct"),
    ("PD falling to READY", "ready_time", "ready_us"),
    ("Period error after READY", "ready_accuracy", "ready_error_pct"),
    ("CLK and READY invariant breaches", "function", "violations"),
    ("Regulator phase margin", "regulator_margin", None),
    ("TPC loop phase margin", "tpc_margin", None),
    ("Replica loop phase margin", "replica_margin", None),
    ("Frequency change per change of VBG at {at} (project row)", "vbg_sensitivity", None),
    ("i_ptat against 1/Rp between the rppd corners at {process} (project row)", "iptat_rp_ratio", None),
    ("Period deviation while VDD steps and ripples (project row)", "supply_deviation", None),
    ("CLK and READY invariant breaches while VDD steps and ripples (project row)", "supply_function", None),
]
FLOW_ROWS = ["flow_violations", "flow_setup_slow", "flow_hold_slow", "flow_setup_fast", "flow_hold_fast"]
# The clock bench reads the frequency, and the reference of the period error after READY, over
# measure.SETTLED_PERIODS periods that end about 2 us after READY, while the compensation is still
# settling. The locked row ready_accuracy says "against the settled frequency", so the records name
# the window that was read instead.
READ_AT = "about 2 us after READY"
RELABELLED = {"ready_accuracy": ("against the settled frequency", f"against the frequency {READ_AT}")}
README_START = "<!-- results: written by make datasheet (scripts/datasheet.py) -->"
README_END = "<!-- end of results -->"
TIMES_START = "<!-- run times: written by make datasheet (scripts/datasheet.py) -->"
TIMES_END = "<!-- end of run times -->"


def worst_text(run, spec, row):
    scale, unit = spec.scale(row)
    if "min" in spec.row(row) and "max" in spec.row(row):
        low, high = run.ends(row)
        return with_unit(f"{low[0] * scale:.4g} to {high[0] * scale:.4g}", unit)
    value, where = run.worst(row)
    return with_unit(f"{value * scale:.4g}", unit) + f" ({where})"


def readme_results(run, name, spec):
    typical_point = run.typical()
    typical = run.printed("clock", typical_point, [figure for _, _, figure in README_ROWS if figure])
    tt = spec.corner(typical_point)
    spread = spec.row("freq_max")
    interior = spec.row("freq_interior")
    sigma = spec.row("freq_sigma")
    lines = [
        f"Figures of {name}, which ended in SIGNOFF {run.report['verdict']}.",
        f"The drawn cells ({words(spec.drawn)}) are simulated from their extraction, and every other block from its",
        f"schematic with estimated wire loads. Typical is {spec.point(tt, tt['vdd'], tt['temp'])}, and the worst is taken",
        f"over the corners {words(spread.get('corners', spec.corners))}",
        f"at {words(spread['at']['vdd'])} V, {words(spread['at']['temp'])} C.",
        "The whole sign-off table, the pins and the figures at each corner are in `doc/datasheet.md`.",
        "",
        "| Figure | Limit | Typical | Worst | Met |",
        "|---|---|---|---|---|",
        f"| Frequency at {spec.condition('freq_typ')} | {spec.row_limit('freq_typ')} | "
        f"{run.at('freq_typ', typical_point):.3f} MHz | - | {run.status('spec', 'freq_typ')} |",
        f"| Untrimmed error over corners | {spec.goal_limit('freq_error_pct')} | - | "
        f"{run.figure('freq_error_pct'):.2f}% | {run.status('goals', 'freq_error_pct')} |",
        f"| Error at the worst interior point of the compensation table, {words(interior['corners'])}, "
        f"{interior['at']['temp']} C (project goal) | {spec.goal_limit('freq_interior_error_pct')} | - | "
        f"{run.figure('freq_interior_error_pct'):.2f}% | {run.status('goals', 'freq_interior_error_pct')} |",
        f"| Frequency sigma/mean under mismatch ({sigma['samples']} samples at {words(sigma.get('corners', [typical_point]))}) | "
        f"{spec.row_limit('freq_sigma')} | {100 * run.worst('freq_sigma')[0]:.2f}% | - | {run.status('spec', 'freq_sigma')} |",
    ]
    for label, row, figure in README_ROWS:
        if "{at}" in label:
            label = label.format(at=spec.condition(row))
        elif "{process}" in label:
            label = label.format(process=words(spec.corner(corner)["process"] for corner in spec.row(row)["corners"]))
        scale, unit = spec.scale(row)
        middle = with_unit(f"{typical[figure] * scale:.4g}", unit) if figure else "-"
        lines.append(f"| {label} | {spec.row_limit(row)} | {middle} | {worst_text(run, spec, row)} | {run.status('spec', row)} |")
    lines.append(f"| Active VDD current at {spec.condition('active_current')} | {spec.row_limit('active_current')} | "
                 f"{run.at('active_current', typical_point):.3f} mA | - | {run.status('spec', 'active_current')} |")
    lines.append(f"| Power-down VDD current at {spec.condition('pd_current')} | {spec.row_limit('pd_current')} | - | "
                 f"{run.worst('pd_current')[0]:.3g} uA | {run.status('spec', 'pd_current')} |")
    agreement, where = run.worst("model_agreement")
    lines.append(f"| Real-number model against transistors, frequency | {spec.row_limit('model_agreement')} | "
                 f"{run.at('model_agreement', typical_point):.3g}% | {agreement:.3g}% ({where}) | "
                 f"{run.status('spec', 'model_agreement')} |")

    # The logic and flow benches run once, with no corners.
    lines.append(f"| Wake logic: bench failures around the model, unknowns after reset | "
                 f"{spec.row_limit('logic_failures')}, {spec.row_limit('logic_unknowns')} | - | "
                 f"{run.once('logic_failures'):g}, {run.once('logic_unknowns'):g} | "
                 f"{run.status('spec', 'logic_failures')}, {run.status('spec', 'logic_unknowns')} |")
    flow = {row: run.once(row) for row in FLOW_ROWS}
    flow_met = all(run.status("spec", row) == "met" for row in FLOW_ROWS)
    lines.append(f"| Wake logic flow: routing violations, setup and hold slack at slow and fast (5% derate) | "
                 f"{spec.row_limit('flow_violations')}, {spec.row_limit('flow_setup_slow')} | - | "
                 f"{flow['flow_violations']:g}, setup {flow['flow_setup_slow']:.3f} and {flow['flow_setup_fast']:.3f} ns, "
                 f"hold {flow['flow_hold_slow']:.3f} and {flow['flow_hold_fast']:.3f} ns | {'met' if flow_met else 'not met'} |")
    lines += ["",
              f"Frequencies and the period error after READY are read {READ_AT}, before the clock has settled. At the hot",
              "corners the settled frequency is higher, and the period error against it is larger. The stretch goal of 4% is missed."]
    return lines


# RUN TIMES
def run_minutes(folder):
    """A run's minutes, from its command line to the last of its logs.

    signoff writes the command line before it takes a core, so a run that waited for a core counts the wait.
    """
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).is_file()]
    ends = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not starts or not ends:
        raise Missing(f"{folder}: no run.log.cmd and run.log (or command.log.cmd and command.log), so its run time is unknown")
    start = max(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in ends)
    if end < start:
        raise Missing(f"{folder}: its last log is older than its command line")
    return (end - start) / 60


def run_times(run, name, spec):
    benches = run.folder / "spec"
    used = {row["figure"].split(".")[0] for row in spec.rows.values() if "." in row.get("figure", "")}
    ran = sorted(path.name for path in benches.iterdir() if path.is_dir())
    absent = [bench for bench in spec.benches if bench in used and bench not in ran]
    if absent:
        raise Missing(f"{benches} has no runs of {', '.join(absent)}")
    order = [bench for bench in spec.benches if bench in ran] + [bench for bench in ran if bench not in spec.benches]

    lines = [f"Run times of {name}, each from the run's command line to the last of its logs.",
             "", "| Bench | Runs | Shortest (min) | Longest (min) | Total (min) |", "|---|---|---|---|---|"]
    every = []
    for bench in order:
        minutes = [run_minutes(folder) for folder in sorted((benches / bench).iterdir()) if folder.is_dir()]
        if not minutes:
            raise Missing(f"{benches / bench} holds no run")
        every += minutes
        lines.append(f"| {bench} | {len(minutes)} | {min(minutes):.1f} | {max(minutes):.1f} | {sum(minutes):.1f} |")
    lines.append(f"| all benches | {len(every)} | {min(every):.1f} | {max(every):.1f} | {sum(every):.1f} |")

    # A check that had nothing to judge took no time.
    lines += ["", "| Check | Status | Wall time (min) |", "|---|---|---|"]
    for check, result in run.report["checks"].items():
        if result.get("status") == "n/a":
            continue
        if not isinstance(result.get("seconds"), (int, float)):
            raise Missing(f"{run.folder}: the report gives no seconds of the check {check}")
        lines.append(f"| {check} | {result['status']} | {result['seconds'] / 60:.1f} |")
    return lines


# DATASHEET
FIGURES = [
    ("freq_max", "Frequency"),
    ("duty", "Duty cycle"),
    ("ready_time", "PD falling to READY"),
    ("ready_accuracy", "Period error after READY"),
    ("function", "Invariant breaches"),
    ("vreg_ripple", "VREG ripple at the CLK edges"),
    ("regulator_margin", "Regulator phase margin"),
    ("tpc_margin", "TPC phase margin"),
    ("replica_margin", "Replica phase margin"),
]
POWER_DOWN = [("pd_ua", "Settled"), ("pd_after_1us_ua", "1 us after PD rises"), ("pd_after_5us_ua", "5 us after PD rises")]
SUPPLY = [
    ("settled_mhz", "Settled frequency"),
    ("deviation_pct", "Largest period deviation"),
    ("violations", "Invariant breaches"),
    ("vcomp_excursion_mv", "vcomp excursion"),
    ("vcs_excursion_mv", "VCS excursion"),
    ("vreg_excursion_mv", "VREG excursion"),
]
MODEL = [
    ("freq_mhz", "Transistors"),
    ("model_freq_mhz", "Model"),
    ("freq_error_pct", "Difference"),
    ("model_ready_us", "Model READY"),
]


def heading(label, unit):
    return f"{label} ({unit})" if unit else label


def figure_table(first, columns, figures):
    """A table of {where: {figure: value}}, a column for each (figure, label)."""
    lines = ["| " + " | ".join([first] + [heading(label, unit_of(figure)) for figure, label in columns]) + " |",
             "|---|" + "---|" * len(columns)]
    for where, found in figures.items():
        lines.append(f"| {where} | " + " | ".join(f"{found[figure]:.4g}" for figure, _ in columns) + " |")
    return lines


def overview(spec):
    low_vdd, high_vdd = spec.span("vdd")
    low_temp, high_temp = spec.span("temp")
    return [
        "Lubtick is an untrimmed 8 MHz clock source with no crystal: a three-stage differential ring oscillator",
        "whose swing is set by feedback temperature and process compensation (TPC), with a weak-inversion PTAT",
        "term, a ring start switch and a 64-cycle wake count before CLK and READY.",
        "",
        "## Pins and operating conditions",
        "",
        "| Pin | Direction | Level | Function |",
        "|---|---|---|---|",
        f"| VDD | supply | {low_vdd} to {high_vdd} V | Only supply |",
        "| VSS | ground | 0 V | Ground and substrate |",
        f"| VBG | input | {spec.parameter('vbg')} V | Bandgap voltage, draws no DC current |",
        "| PD | input | VDD CMOS | Power-down, active high, asynchronous |",
        "| CLK | output | 0 to VREG | Gated 8 MHz clock, for 200 fF and one core-supply buffer |",
        "| READY | output | 0 to VREG | High while CLK is valid |",
        "",
        f"Junction temperature {low_temp} to {high_temp} C. CLK and READY are low in power-down; after PD falls, READY rises in a",
        "CLK low phase once 64 cycles of the settled ring have been counted, and CLK then gives only full phases.",
        "PD rising closes the gate in the next CLK low phase, so that the last high phase is whole, and READY falls with it.",
        "",
    ]


def signoff_table(run, spec):
    """The sign-off table of the run, with each row of RELABELLED named by what its bench reads."""
    text = run.table.read_text().strip()
    for row, (locked, read) in RELABELLED.items():
        about = spec.row(row).get("about", "")
        if locked not in about or text.count(f"| {about} |") != 1:
            raise Missing(f"{run.table}: no single row '{about}' that says '{locked}'")
        text = text.replace(f"| {about} |", f"| {about.replace(locked, read)} |")
    return text


def verdict(run):
    failed = [f"{check}:{item['name']}: {item['text']}" for check, result in run.report["checks"].items()
              for item in result.get("items", []) if item["status"] != "pass"]
    lines = ["", f"The run ended in SIGNOFF {run.report['verdict']}."]
    if failed:
        lines += ["The items that did not pass:", ""] + [f"- {text}" for text in failed]
    return lines


def corner_table(run, spec):
    places = sorted({where for row, _ in FIGURES for where in run.row(row)}, key=lambda where: (where.split()[0], where))
    lines = ["", "## Figures at each corner and condition", "",
             f"Frequency and period error after READY are read {READ_AT}.", "",
             "| Corner and condition | " + " | ".join(heading(label, spec.row(row).get("unit", "")) for row, label in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for where in places:
        cells = [f"{run.values[row][where][0]:.4g}" if where in run.values[row] else "" for row, _ in FIGURES]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return lines


def frequency_error(run, spec):
    typical = run.at("freq_typ", run.typical())
    frequencies = {where: found[0] for where, found in run.row("freq_max").items()}
    where, worst = measure.worst(frequencies, typical)
    return ["", "## Untrimmed frequency error", "",
            f"Against the typical of {typical:.4g} MHz, the worst frequency is {worst:.4g} MHz at {where}, an error of",
            f"{100 * (worst / typical - 1):+.2f}%. These figures are read over {measure.SETTLED_PERIODS} periods that end {READ_AT}, while the",
            "compensation is still settling, and at the locked corners, which tie rppd and cmim together. The settled frequency",
            "at the hot corners is higher, and higher still where high rppd meets low cmim, so the untrimmed error is larger",
            "than this and the stretch goal of 4% is missed. The goal freq_error_pct, the larger error of freq_max and freq_min,",
            f"must be {spec.goal_limit('freq_error_pct')} ({run.figure('freq_error_pct'):.2f}%, {run.status('goals', 'freq_error_pct')}). "
            f"The stretch goal freq_error_stretch_margin_pct, which is printed only, reads "
            f"{run.figure('freq_error_stretch_margin_pct'):.2f}% on these figures, but is missed once the clock has settled."]


def conditions(where):
    """The numeric conditions of a point such as fast temp=125 vdd=3.6, as items for a subset test."""
    found = {}
    for token in where.split()[1:]:
        key, _, value = token.partition("=")
        try:
            found[key] = float(value)
        except ValueError:
            continue
    return found.items()


def power_down(run, spec):
    at = spec.row("pd_current").get("at", {})
    if "temp" not in at or "vdd" not in at:
        raise Missing(f"{spec.path}: row pd_current names no temp and vdd")
    places = {where for name, row in spec.rows.items() if row.get("figure", "").startswith("clock.")
              for where in run.values.get(name, {}) if conditions(where) >= {"temp": at["temp"], "vdd": at["vdd"]}.items()}
    places = sorted(places, key=lambda where: list(spec.corners).index(where.split()[0]))
    if not places:
        raise Missing(f"{run.folder}: no clock run at {at['temp']:g} C and {at['vdd']:g} V")
    figures = {where: run.printed("clock", where, [figure for figure, _ in POWER_DOWN]) for where in places}
    return ["", "## Power-down current", "",
            f"Every clock run at {at['temp']:g} C and {at['vdd']:g} V holds PD high until the VDD current has settled, after",
            "power-up and again after PD rises at the end of the run. pd_ua is the larger of the two settled currents,",
            "and the current averaged over 1 us from 1 and 5 us after PD rises shows the transient before it. Row",
            f"pd_current reads pd_ua at {spec.condition('pd_current')}, where it must be {spec.row_limit('pd_current')} "
            f"({run.worst('pd_current')[0]:.3g} uA, {run.status('spec', 'pd_current')}).", ""] + figure_table("Corner and condition", POWER_DOWN, figures)


def supply(run, spec):
    def held(row):
        value, where = run.worst(row)
        return f"{spec.row_limit(row)} (worst {with_unit(f'{value:.4g}', spec.row(row).get('unit', ''))} at {where}, {run.status('spec', row)})"

    figures = run.bench("supply_deviation", "supply", [figure for figure, _ in SUPPLY])
    return ["", "## Supply steps and ripple", "",
            "The supply bench moves VDD on the running macro and holds every CLK period against the settled period",
            f"before the first step. Row supply_deviation requires the largest deviation to be {held('supply_deviation')},",
            f"and row supply_function requires the breaches to be {held('supply_function')}.", ""] + figure_table("Corner", SUPPLY, figures)


def model(run, spec):
    figures = run.bench("model_agreement", "model", [figure for figure, _ in MODEL])
    return ["", "## Real-number model", "",
            "The model bench compares the closed loop of ptat, tpc, the replica loop and the ring at a forced VREG with",
            "the real-number model, whose parameters are fitted at the same corner. The transistors' frequency is the core's,",
            "without d2s and the wake, so it is not the clock bench's figure. Row model_agreement requires the difference",
            f"to be {spec.row_limit('model_agreement')} at every corner.", ""] + figure_table("Corner", MODEL, figures)


def bandgap(run, spec):
    where = spec.row("vbg_sensitivity").get("corners", [run.typical()])[0]
    return ["", "## Bandgap voltage", "",
            f"The frequency moves by {run.at('vbg_sensitivity', where):.3g}% for each 1% of VBG at {spec.condition('vbg_sensitivity')}",
            "(row vbg_sensitivity, from the closed loop of the core bench with VREG moved by 1% either way in place of",
            f"the regulator). The specification's error is taken with VBG at {spec.parameter('vbg')} V."]


def drawn_section(reports):
    lines = ["", "## Drawn blocks", "", "| Block run | Check | Item | Status | Result |", "|---|---|---|---|---|"]
    for report in reports:
        for check in ("drc", "lvs", "pex", "spec"):
            for item in report.items(check):
                lines.append(f"| {report.name} | {check} | {item['name']} | {item['status']} | {item['text']} |")
    return lines


def faults_section(reports):
    lines = ["", "## Planted faults", "",
             "Each is a patch in `tests/faults/` that the sign-off applies to a copy of the project.", "",
             "| Run | Fault | Status | What the sign-off saw |", "|---|---|---|---|"]
    for report in reports:
        # A drawn block with no planted fault of its own says so in the report, with the check n/a
        if report.report["checks"].get("faults", {}).get("status") == "n/a":
            continue
        for item in report.items("faults"):
            status = "caught" if item["status"] == "pass" else item["status"]
            lines.append(f"| {report.name} | {item['name']} | {status} | {item['text']} |")
    return lines


def curves(run, name, spec, drawn):
    tt = spec.corner(run.typical())
    stretch = {"min": spec.row("freq_min")["min"], "max": spec.row("freq_max")["max"]}
    window = spec.limit(stretch, unit=spec.row("freq_max").get("unit", ""))
    return [
        "", "## Curves", "",
        "Frequency against temperature at tt, ss and ff from the real-number model's 1 K sweep, each corner with",
        "the fit at its own supply and temperature (`make model-sweep`, whose runs and check points against the",
        "transistors are in `doc/model_sweep.md`; plotted by `scripts/plot_model_sweep.py`). The dotted lines are",
        f"the stretch window of the rows freq_min and freq_max, {window}.", "",
        "![Frequency against temperature](model_sweep.png)", "",
        f"Wake-up from PD falling and PD rising in a high phase, the whole macro at {spec.point(tt, tt['vdd'], tt['temp'])}",
        f"from the clock bench of {name} (`scripts/plot_clock.py`).", "",
        "![Wake-up at typical](clock_tt.png)",
    ] + layouts(drawn)


def layouts(drawn):
    lines = []
    for report in drawn:
        area = report.figure(f"{report.name}.area_um2")
        lines += ["", f"{report.name} as drawn, {area:.0f} um2 (`make layout-plot`).", "",
                  f"![{report.name} layout]({report.name}_layout.png)"]
    return lines


def datasheet(run, drawn, name, spec):
    blocks = f" and the drawn blocks' own runs ({words(report.name for report in drawn)})" if drawn else ""
    lines = [
        "# Lubtick datasheet",
        "",
        f"Generated by `make datasheet` (`scripts/datasheet.py`) from {name}{blocks}.",
        f"The drawn cells ({words(spec.drawn)}) are simulated from their extraction, and every other block from its",
        "schematic with estimated wire loads. The rows, limits and status are the sign-off table of that run.",
        "",
    ]
    lines += overview(spec) + ["## Sign-off table", "", signoff_table(run, spec)] + verdict(run) + corner_table(run, spec)
    lines += frequency_error(run, spec) + power_down(run, spec) + supply(run, spec) + model(run, spec) + bandgap(run, spec)
    lines += drawn_section(drawn) + faults_section([run, *drawn]) + curves(run, name, spec, drawn)
    return lines


def replace_block(text, path, start, end, lines):
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise Missing(f"{path} has no single pair of markers {start} and {end}")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + start + "\n" + "\n".join(lines) + "\n" + end + tail


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet and the README's generated tables from one sign-off run.")
    parser.add_argument("run", help="the run's folder, such as build/signoff/lubtick")
    parser.add_argument("out", help="the datasheet to write")
    parser.add_argument("--name", required=True, help="how the run is named in the records")
    parser.add_argument("--drawn", action="append", default=[],
                        help="the sign-off run of a drawn block, such as build/signoff/osc_core (repeatable)")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "lubtick.toml"), help="the configuration of the run")
    parser.add_argument("--readme", help="also write the results and the run times between the markers of this README")
    args = parser.parse_args()

    # Every input is read and checked before the first file is written.
    try:
        if not args.name.strip():
            raise Missing("the run needs a name, such as 'the CI run of abc1234'")
        spec = Spec(args.config)
        run = Run(args.run, spec)
        drawn = [Report(folder) for folder in args.drawn]
        unreported = [cell for cell in spec.drawn if cell not in [report.name for report in drawn]]
        if unreported:
            raise Missing(f"no run of the drawn {', '.join(unreported)} was given (--drawn build/signoff/{unreported[0]})")
        sheet = "\n".join(datasheet(run, drawn, args.name, spec)) + "\n"
        if args.readme:
            readme = Path(args.readme).read_text()
            readme = replace_block(readme, args.readme, README_START, README_END, readme_results(run, args.name, spec))
            readme = replace_block(readme, args.readme, TIMES_START, TIMES_END, run_times(run, args.name, spec))
    except (Missing, OSError, measure.MeasureError) as error:
        raise SystemExit(f"datasheet: {error}") from None

    Path(args.out).write_text(sheet)
    print(f"wrote {args.out}")
    if args.readme:
        Path(args.readme).write_text(readme)
        print(f"wrote the results and the run times in {args.readme}")


if __name__ == "__main__":
    main()
