import math
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "rtl" / "lubtick_model.sv", ROOT / "rtl" / "lubtick_wake.sv", DECKS / "model_tb.sv"]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
STAGES = 3
TAILS = 9
PD_FALL = 3.005e-6
PD_RISE = 25.005e-6

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                           r"unable to open|undefined parameter|too (few|many) parameters|failed!?\s*$", re.I | re.M)


class ModelError(Exception):
    """A block simulation or the model gave no trustworthy figure."""


# FITS
def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def anchored_quadratic(points, t0):
    """(c0, c1, c2) of c0 + c1 dT + c2 dT^2 through the value at t0 exactly, least squares elsewhere."""
    at_t0 = [value for temp, value in points if abs(temp - t0) < 1e-9]
    others = [(temp - t0, value) for temp, value in points if abs(temp - t0) >= 1e-9]
    if len(at_t0) != 1 or len(others) < 2:
        raise ModelError(f"a quadratic around {t0:g} C needs one point there and two elsewhere, got {points}")
    c0 = at_t0[0]
    matrix = np.array([[dt, dt * dt] for dt, _ in others])
    target = np.array([value - c0 for _, value in others])
    (c1, c2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return c0, float(c1), float(c2)


def square_law(x_low, y_low, x_high, y_high):
    """(k, x_t) of y = k (x - x_t)^2 through two points on the rising side."""
    if min(y_low, y_high) <= 0 or x_high == x_low:
        raise ModelError(f"no square law through ({x_low}, {y_low}) and ({x_high}, {y_high})")
    slope = (math.sqrt(y_high) - math.sqrt(y_low)) / (x_high - x_low)
    if slope <= 0:
        raise ModelError(f"the current falls with its drive between ({x_low}, {y_low}) and ({x_high}, {y_high})")
    return slope * slope, x_low - math.sqrt(y_low) / slope


def swing(params, vreg, temp_c):
    """dV = VREG - vcomp from the TPC equation, before the rails clip it."""
    dt = temp_c - params["t0_c"]
    sensor = poly(params, "sen", dt) + params["sen_vreg"] * (vreg - params["vreg_v"])
    ptat = params["rl_rp"] * poly(params, "ptat", dt) * thermal_voltage(temp_c)
    return params["k_div"] * (sensor - poly(params, "off", dt)) + ptat - params["rl_rg"] * vreg


def poly(params, name, dt):
    return params[f"{name}_0"] + dt * (params[f"{name}_1"] + dt * params[f"{name}_2"])


# NGSPICE
def deck_text(template, header, netlist, temp_c=None, tokens=None):
    """A block deck: title, the sign-off header and cells, an own temperature if asked, then the body."""
    title, body = (DECKS / template).read_text().split("\n", 1)
    for token, value in (tokens or {}).items():
        body = body.replace(f"@{token}@", str(value))
    if left := re.findall(r"@\w+@", body):
        raise ModelError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if temp_c is not None:
        lines.append(f".temp {temp_c:g}")
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def run_deck(name, text, folder, temp_c):
    """Run one deck on one thread; every echoed or measured value by name. Any error or other temperature raises."""
    deck, log, notes = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.err"
    deck.write_text(text)
    # The notes on stderr (gmin stepping, warnings) go to a file of their own: written to the same file,
    # they could land inside an echoed line and cut its name.
    with log.open("w") as out, notes.open("w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    output = log.read_text(errors="replace")
    everything = output + notes.read_text(errors="replace")
    if done.returncode != 0 or (error := NGSPICE_ERROR.search(everything)):
        found = error.group(0).strip() if done.returncode == 0 else f"exit {done.returncode}"
        raise ModelError(f"{deck}: ngspice failed ({found}); see {log} and {notes}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", everything)}
    if not temperatures or any(abs(used - temp_c) > 0.01 for used in temperatures):
        raise ModelError(f"{deck}: ran at {sorted(temperatures)} C, not {temp_c:g} C")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ModelError(f"{where}: no {', '.join(missing)}")
    return [values[name] for name in names]


# RESISTOR COPIES
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}


def subcircuits(netlist_text):
    """Each subcircuit's ports and device lines, by name in lower case."""
    found = {}
    for name, ports, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)$(.*?)^\.ends", netlist_text):
        lines = [line.strip() for line in body.splitlines() if line.strip() and line.strip()[0] not in "*;"]
        found[name.lower()] = (ports.split(), [line.split(";")[0].split() for line in lines])
    return found


def resistor_copies(netlist_text, cell, strings):
    """Deck lines that put 1 V across a copy of each named resistor string of a cell, and the prints of their values.

    strings maps a name to the string's two ends among the cell's ports, such as {"rl": ("IPTAT", "VCOMP")}.
    A string is every resistor of the cell joined through nodes that are not ports, whose ends are those two
    ports. A resistor is a three-terminal instance of the kit's resistors or of a subcircuit made of them
    alone, so that a string of unit strips is copied as drawn, from a schematic or an extraction alike.
    VSS is ground.
    """
    circuits = subcircuits(netlist_text)
    if cell.lower() not in circuits:
        raise ModelError(f"the netlist has no subcircuit {cell}")

    models = set(RESISTOR_MODELS)
    for _ in range(len(circuits)):
        models |= {name for name, (_, devices) in circuits.items()
                   if devices and all(len(d) >= 5 and d[0][0] in "xX" and d[4].lower() in models for d in devices)}

    ports, devices = circuits[cell.lower()]
    resistors = [d for d in devices if len(d) >= 5 and d[0][0] in "xX" and d[4].lower() in models]

    # Resistors that share a node other than a port belong to one string
    group = list(range(len(resistors)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    first = {}
    for index, device in enumerate(resistors):
        for node in device[1:3]:
            if node not in ports:
                group[root(index)] = root(first.setdefault(node, index))

    lines, prints = [], []
    for name, ends in strings.items():
        members = {}
        for index, device in enumerate(resistors):
            members.setdefault(root(index), []).append(device)
        chosen = [chain for chain in members.values()
                  if {node for device in chain for node in device[1:3] if node in ports} == set(ends)]
        if len(chosen) != 1:
            raise ModelError(f"subcircuit {cell} has {len(chosen) or 'no'} resistor strings from {ends[0]} to {ends[1]}")
        tag = f"r_{cell}_{name}".lower()
        nodes = lambda node: "0" if node == "VSS" else f"{tag}_{node}".lower()
        for device in chosen[0]:
            lines.append(f"X{tag}_{device[0]} {nodes(device[1])} {nodes(device[2])} {nodes(device[3])} {' '.join(device[4:])}")
        live = [end for end in ends if end != "VSS"]
        lines.append(f"V{tag} {nodes(live[0])} 0 1")
        if len(live) == 2:
            lines.append(f"V{tag}_end {nodes(live[1])} 0 0")
        prints += [f"let {tag} = -1 / i(v{tag})", f'echo "{tag} = $&{tag}"']
    return "\n".join(lines), "\n".join(prints)


# MODEL
def compile_model(folder):
    program = folder / "lubtick_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return program


def plusargs(params):
    return [f"+{name}={value:.9g}" for name, value in params.items()]


def run_model(program, params, vdd, temp_c, *flags):
    """The testbench's output lines, after a run of the model with these parameters."""
    done = subprocess.run(["vvp", "-n", str(program), *plusargs(params), f"+tb_vdd={vdd:g}", f"+tb_temp={temp_c:g}",
                           *(f"+{flag}" for flag in flags)], capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?im)^(fatal|error)|\$fatal|run limit", done.stdout + done.stderr):
        raise ModelError(f"the model run failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout.splitlines()


def parse_output(lines):
    """The testbench's 'name = value' lines by name."""
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip()] = float(value)
    return found


def read_params(path):
    params = {}
    for line in Path(path).read_text().split():
        name, value = line.lstrip("+").split("=", 1)
        params[name] = float(value)
    return params
