#!/usr/bin/env python3
"""Benches at the corner crossings"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cdc.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# process, temperature, supply and passives of each crossing the locked corners allow
CROSSINGS = {
    "ss_cold_3v6": ("ss", -40, 3.6, "wcs"),
    "ff_hot_3v0": ("ff", 85, 3.0, "bcs"),
    "ss_cold_3v0": ("ss", -40, 3.0, "wcs"),
    "ff_hot_3v6": ("ff", 85, 3.6, "bcs"),
    "ss_hot_bcs": ("ss", 85, 3.0, "bcs"),
    "ff_cold_wcs": ("ff", -40, 3.6, "wcs"),
}

# the locked corners, to hold a retargeted deck against signoff's own run
LOCKED = {
    "tt": ("tt", 27, 3.3, "typ"),
    "ss_hot": ("ss", 85, 3.0, "wcs"),
    "ff_cold": ("ff", -40, 3.6, "bcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
CORNER_LINE = re.compile(r"^\s*(\.lib\s|\.temp\s|\.param\s+vdd\s*=|\*\s*run at\s)", re.IGNORECASE)
FAILURES = ("error", "singular matrix", "timestep too small", "no convergence", "failed")


def header(crossing):
    """Model, temperature and supply lines of one crossing."""
    process, temp, vdd, passives = {**CROSSINGS, **LOCKED}[crossing]
    return [
        f"* run at {process}, {vdd} V, {temp} C, res {passives}, cap {passives}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


def retarget(deck, crossing):
    """Swap the corner lines of a deck that signoff assembled for those of a crossing."""
    lines = deck.splitlines()
    kept = [line for line in lines if not CORNER_LINE.match(line)]
    dropped = [line.lower().replace(" ", "") for line in lines if CORNER_LINE.match(line)]
    for needed in ("cornermoshv.lib", ".temp", ".paramvdd="):
        if not any(needed in line for line in dropped):
            raise ValueError(f"the deck has no '{needed}' line, so signoff did not assemble it")
    return "\n".join(header(crossing) + kept) + "\n"


def figures(log):
    """Every `name = number` line of an ngspice log, refusing a failed run."""
    lowered = log.lower()
    for word in FAILURES:
        if re.search(rf"^\s*{word}\b", lowered, re.MULTILINE):
            raise ValueError(f"the run reports '{word}'")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError("the run printed no figure")
    return found


def assemble(bench, root):
    """Let signoff assemble the bench at tt on the extracted cells, and return its run folders by the
    parameters of each (empty for a bench without `at`)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt"]
    print(f"crossings: assembling {bench} with {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    runs = root / "build" / "signoff" / f"cdc.sim.{bench}" / "spec" / bench
    folders = {}
    if runs.is_dir():
        for folder in sorted(runs.iterdir()):
            # leave out the Monte Carlo samples, whose mismatch the crossings do not carry
            label = folder.name[3:]
            if label.startswith("sample_") or "_sample_" in label:
                continue
            if (folder / "run.sp").is_file() and (folder.name == "tt" or folder.name.startswith("tt_")):
                folders[label] = folder
    if result.returncode != 0 or not folders:
        raise RuntimeError(f"signoff sim {bench} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return folders


def run(bench, crossing, source, out, label=""):
    """Run one crossing in its own folder and return its figures."""
    folder = out / bench / "_".join(part for part in (crossing, label) if part)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(retarget((source / "run.sp").read_text(), crossing))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    return figures(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+", help="deck benches of signoff/cdc.toml")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS), help="default: all six")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()

    out = ROOT / args.out
    crossings = args.crossing or list(CROSSINGS)
    failed = False
    for bench in args.benches:
        sources = assemble(bench, ROOT)
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = {
                (crossing, label): pool.submit(run, bench, crossing, source, out, label)
                for crossing in crossings
                for label, source in sources.items()
            }
        for (crossing, label), job in jobs.items():
            name = " ".join(part for part in (bench, crossing, label) if part)
            try:
                values = job.result()
            except (RuntimeError, ValueError) as error:
                print(f"{name}: FAILED: {error}", flush=True)
                failed = True
                continue
            text = ", ".join(f"{key}={value:.6g}" for key, value in values.items())
            print(f"{name}: {text}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
