import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lubtick_wake.sdc"
REPORT = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
STAGE = "ihp-sg13g2/lubtick_wake/base"
CORNERS = ["slow", "fast"]
THREADS = "2"


def fail(message, log=None):
    if log is not None and log.is_file():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    raise SystemExit(f"flow: {message}")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        fail("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return Path(home)


def make(home, target, log):
    command = ["make", "-C", str(home), "--no-print-directory",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", target]
    with log.open("w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        fail(f"make {target} stopped with status {status} (log {log})", log)
    return log.read_text(errors="replace")


def liberty(home, corner):
    name = f"{corner.upper()}_LIB_FILES"
    text = make(home, f"print-{name}", WORK / f"{name}.log")
    found = re.search(rf"^{name}: (.+)$", text, re.M)
    files = found.group(1).split() if found else []
    if not files or not all(Path(path).is_file() for path in files):
        fail(f"no Liberty files for the {corner} corner")
    return files


def route_violations():
    metrics = WORK / "logs" / STAGE / "5_2_route.json"
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    try:
        values = [json.loads(metrics.read_text())[key] for key in keys]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no violation count from the detailed router ({metrics}: {error})")
    if not all(isinstance(value, int) and value >= 0 for value in values):
        fail(f"the detailed router's violation counts read {values!r}")
    return sum(values)


def slack(corner, libs):
    log = WORK / f"sta_{corner}.log"
    env = dict(os.environ, LUBTICK_CORNER=corner, LUBTICK_LIBS=" ".join(libs),
               LUBTICK_RESULTS=str(WORK / "results" / STAGE), LUBTICK_SDC=str(SDC))
    with log.open("w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT)],
                                env=env, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    figures = dict(re.findall(r"^FIGURE (\w+) = (-?[0-9.]+)$", text, re.M))
    names = [f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"]
    if status != 0 or any(name not in figures for name in names):
        fail(f"timing at the {corner} corner gave no slack (status {status}, log {log})", log)
    return {name: figures[name] for name in names}


def main():
    home = flow_home()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()

    make(home, "finish", WORK / "make.log")
    figures = {"route_violations": route_violations()}
    for corner in CORNERS:
        figures.update(slack(corner, liberty(home, corner)))

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow: {time.monotonic() - start:.0f} s, logs in {WORK}", file=sys.stderr)


if __name__ == "__main__":
    main()
