#!/usr/bin/env python3
"""The supply bench with the VDD wave on one block at a time, outside CI, written to doc/supply_paths_CORNER.md.

The supply bench runs once through signoff at the chosen corner, and its deck is then copied once for
each block on VDD. In each copy that block's VDD pin is rewired to the bench's stepped supply, and every
other block stays on a quiet 3.0 V. Each copy is measured by the supply bench's own post command from
signoff/lubtick.toml.
"""
import argparse
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POLLS = 600
FIGURES = ["deviation_pct", "violations", "vcomp_excursion_mv", "vcs_excursion_mv", "vreg_excursion_mv"]


def post_command():
    """The supply bench's post command, as the configuration gives it."""
    config = tomllib.loads((ROOT / "signoff" / "lubtick.toml").read_text())
    found = [bench["post"] for bench in config.get("bench", []) if bench["name"] == "supply" and "post" in bench]
    if not found:
        raise SystemExit("signoff/lubtick.toml has no supply bench with a post command")
    return found[0]


def top_instances(deck):
    """Instance lines of the lubtick subcircuit whose first pin is VDD, by instance name."""
    body = deck.split(".subckt lubtick ", 1)[1].split(".ends lubtick", 1)[0]
    return [line.split()[0] for line in body.splitlines() if re.match(r"^x\w+ VDD ", line, re.IGNORECASE)]


def variant(deck, instance):
    """The deck with one instance on the stepped supply and the rest of the macro on a quiet 3.0 V."""
    head, rest = deck.split(".subckt lubtick VDD VSS VBG PD CLK READY", 1)
    body, tail = rest.split(".ends lubtick", 1)
    pattern = re.compile(rf"^({re.escape(instance)}) VDD ", re.MULTILINE)
    if not pattern.search(body):
        raise SystemExit(f"no instance {instance} on VDD in the deck")
    body = pattern.sub(r"\1 VDD_STEP ", body)
    tail = tail.replace("XDUT vdd 0 vbg_pin pd clk ready lubtick",
                        "XDUT vdd_quiet 0 vbg_pin pd clk ready vdd lubtick\nVquiet vdd_quiet 0 3.0")
    if "vdd_quiet" not in tail:
        raise SystemExit("the deck has no DUT line to rewire")
    return f"{head}.subckt lubtick VDD VSS VBG PD CLK READY VDD_STEP{body}.ends lubtick{tail}"


def run(folder, post_line):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post_line], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / "post.log").write_text(post.stdout + post.stderr)
    values = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.MULTILINE))
    error = "" if post.returncode == 0 else (post.stderr.strip().splitlines() or ["no output"])[-1]
    return values, error


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/supply_paths")
    parser.add_argument("--out", help="default doc/supply_paths_CORNER.md")
    args = parser.parse_args()

    work = ROOT / args.work
    shutil.rmtree(work, ignore_errors=True)
    command = ["signoff", "sim", "signoff/lubtick.toml", "supply", "--corner", args.corner, "--out", str(work / "whole")]
    whole_run = subprocess.Popen(command, cwd=ROOT)

    # The copies start as soon as signoff has written its deck, and run beside the whole macro's run.
    template = work / "whole" / "spec" / "supply" / args.corner
    for _ in range(POLLS):
        if (template / "run.log.cmd").exists() or whole_run.poll() is not None:
            break
        time.sleep(1)
    if not (template / "run.sp").exists():
        whole_run.kill()
        raise SystemExit("signoff wrote no supply deck")
    deck = (template / "run.sp").read_text()
    folders = {}
    for instance in top_instances(deck):
        folder = work / instance
        shutil.copytree(template, folder)
        shutil.copy(work / "whole" / "spice" / ".spiceinit", folder / ".spiceinit")
        (folder / "run.sp").write_text(variant(deck, instance))
        folders[instance] = folder
    with ThreadPoolExecutor(args.jobs) as pool:
        post_line = post_command()
        results = dict(zip(folders, pool.map(lambda folder: run(folder, post_line), folders.values())))
    if whole_run.wait() != 0:
        raise SystemExit("the supply bench failed with every block on the stepped supply")
    whole = dict(re.findall(r"^(\w+) = (\S+)$", (template / "post.log").read_text(), re.MULTILINE))
    results = {"every block": (whole, ""), **results}

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [
        "# Supply paths",
        "",
        f"Generated by `scripts/supply_paths.py` (`make supply-paths`) at {args.corner} on commit {commit}: the supply bench "
        "(`signoff sim signoff/lubtick.toml supply`) with VDD stepping from 3.0 to 3.3, 3.6 and 3.3 V with 1 us edges, "
        "then 60 mV peak to peak at 200 kHz and at 5 MHz, first on every block and then on one block at a time with the "
        "others on a quiet 3.0 V. The excursions are the largest distance from each node's value at the first step.",
        "",
        "| VDD wave on | " + " | ".join(FIGURES) + " | Error |",
        "|---|" + "---|" * (len(FIGURES) + 1),
    ]
    for name, (values, error) in results.items():
        lines.append(f"| {name} | " + " | ".join(values.get(figure, "") for figure in FIGURES) + f" | {error} |")
    out = args.out or f"doc/supply_paths_{args.corner}.md"
    (ROOT / out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
