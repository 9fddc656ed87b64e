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
def resistor_copies(netlist_text, cell, names):
    """Deck lines that put 1 V across a copy of each named resistor string of a cell, and the prints of their values.

    A name such as XRl takes every instance XRl, XRl1, XRl2 ... of the cell, with their nodes renamed, so
    that a string of unit strips and of the cell's own string subcircuits is copied as drawn. The string's
    ends are the cell's ports that it touches; VSS is ground.
    """
    inside = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)$(.*?)^\.ends", netlist_text)
    if not inside:
        raise ModelError(f"the netlist has no subcircuit {cell}")
    ports = set(inside.group(1).split())
    lines, prints = [], []
    for name in names:
        found = re.findall(rf"(?im)^({name}\d*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+.*?)\s*(?:;.*)?$", inside.group(2))
        if not found:
            raise ModelError(f"subcircuit {cell} has no resistor {name}")
        tag = f"r_{cell}_{name}".lower()
        nodes = lambda node: "0" if node == "VSS" else f"{tag}_{node}".lower()
        ends = sorted({node for item in found for node in item[1:3] if node in ports and node != "VSS"})
        if not 1 <= len(ends) <= 2 or len(ends) == 1 and not any("VSS" in item[1:3] for item in found):
            raise ModelError(f"resistor {name} of {cell} has no two ends among the ports")
        for instance, a, b, bulk, rest in found:
            lines.append(f"X{tag}_{instance} {nodes(a)} {nodes(b)} {nodes(bulk)} {rest}")
        lines.append(f"V{tag} {nodes(ends[0])} 0 1")
        if len(ends) == 2:
            lines.append(f"V{tag}_end {nodes(ends[1])} 0 0")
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
