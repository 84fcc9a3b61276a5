#!/usr/bin/env python3
"""bias cell at the crossings"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
ROOT = STUDIES.parent
RUNS = ROOT / "build" / "runs" / "bias_crossings"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ["bias", "ota1", "ota2"]
BENCHES = ["bias_out", "bias_start", "int1_loops"]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
WORKERS = 2

# name: process, temperature, supply, resistor case
CONDITIONS = {
    "tt": ("tt", 27, 3.3, "typ"),
    "ss_hot": ("ss", 85, 3.0, "wcs"),
    "ff_cold": ("ff", -40, 3.6, "bcs"),
    "ss_m40_3v6": ("ss", -40, 3.6, "wcs"),
    "ff_85_3v0": ("ff", 85, 3.0, "bcs"),
    "ss_m40_3v0": ("ss", -40, 3.0, "wcs"),
    "ff_85_3v6": ("ff", 85, 3.6, "bcs"),
    "ss_hot_bcs": ("ss", 85, 3.0, "bcs"),
    "ff_cold_wcs": ("ff", -40, 3.6, "wcs"),
}
COLUMNS = [
    ("bias_out", "idd_ua"),
    ("bias_out", "idd_core_ua"),
    ("bias_out", "ibn1_err_pct"),
    ("bias_out", "ibp1_err_pct"),
    ("bias_out", "ivr_err_pct"),
    ("bias_out", "ratio_pct"),
    ("bias_out", "diode_pct"),
    ("bias_out", "startup_pa"),
    ("bias_start", "start_us"),
    ("int1_loops", "pm_a_deg"),
    ("int1_loops", "pm_b_deg"),
    ("int1_loops", "ota1_share_pct"),
]


class StudyError(Exception):
    pass


def header(condition):
    """The kit's models and the conditions of one crossing, as signoff writes a corner."""
    process, temp, vdd, res = CONDITIONS[condition]
    return (
        f"* {condition}\n"
        f".lib {MODELS}/cornerMOShv.lib mos_{process}\n"
        f".lib {MODELS}/cornerRES.lib res_{res}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
    )


def deck(bench, condition, cells):
    """A bench deck with the crossing's header and the extracted cells in front of its body."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    includes = "".join(f".include {path}\n" for path in cells)
    return f"{title}\n{header(condition)}{includes}{body.replace('$ROOT', str(ROOT))}"


def figures(text):
    """Every 'name = number' line of an ngspice log; an error line or a garbled number fails."""
    found = {}
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "simulation(s) aborted" in line.lower():
            raise StudyError(f"ngspice reported '{line.strip()}'")
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"'{line.strip()}' holds no number") from None
    return found


def loops(condition, cells):
    """int1's loop bench with ota1 on the bias cell, under the crossing's header."""
    folder = RUNS / f"{condition}_int1_loops"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(condition))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in cells))
    vdd = CONDITIONS[condition][2]
    command = [
        sys.executable, str(ROOT / "benches" / "int1_loops.py"), "--bias", "--header", str(folder / "header.spice"),
        "--netlist", str(netlist), "--dir", str(folder), "--vdd", str(vdd),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{condition} int1_loops: exited with {result.returncode} (log {folder / 'command.log'})")
    print(f"bias crossings: {condition} int1_loops done", flush=True)
    return ("int1_loops", condition), figures(result.stdout)


def run(bench, condition, cells):
    if bench == "int1_loops":
        return loops(condition, cells)
    folder = RUNS / f"{condition}_{bench}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "run.sp").write_text(deck(bench, condition, cells))
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1", "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"},
    )
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{condition} {bench}: ngspice exited with {result.returncode} (log {folder / 'run.log'})")
    try:
        values = figures(log)
    except StudyError as error:
        raise StudyError(f"{condition} {bench}: {error} (log {folder / 'run.log'})") from None
    print(f"bias crossings: {condition} {bench} done", flush=True)
    return (bench, condition), values


def table(results, conditions):
    """A markdown table of the chosen figures, one row a condition; a missing figure fails."""
    lines = [
        "| Condition | " + " | ".join(name for _, name in COLUMNS) + " |",
        "|---|" + "---:|" * len(COLUMNS),
    ]
    for condition in conditions:
        process, temp, vdd, res = CONDITIONS[condition]
        cells = []
        for bench, name in COLUMNS:
            value = results.get((bench, condition), {}).get(name)
            if value is None:
                raise StudyError(f"{condition}: {bench} printed no {name}")
            cells.append(f"{value:.4g}")
        lines.append(f"| {condition} ({process}, {temp} °C, {vdd} V, rppd {res}) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the bias cell's benches at the crossings, on its extracted netlist")
    parser.add_argument("--conditions", nargs="*", default=list(CONDITIONS))
    args = parser.parse_args(argv)
    try:
        unknown = [c for c in args.conditions if c not in CONDITIONS]
        if unknown:
            raise StudyError(f"unknown conditions {', '.join(unknown)}")
        cells = [EXTRACTED / f"{cell}.spice" for cell in CELLS]
        missing = [str(path) for path in cells if not path.is_file()]
        if missing:
            raise StudyError(f"{', '.join(missing)} missing: run signoff extract signoff/cdc.toml {' '.join(CELLS)}")
        if not (ROOT / "build" / "benches" / "bias_loads.inc").is_file():
            raise StudyError("build/benches/bias_loads.inc is missing: run make views")
        jobs = [(bench, condition) for condition in args.conditions for bench in BENCHES]
        with ThreadPoolExecutor(WORKERS) as pool:
            results = dict(pool.map(lambda job: run(job[0], job[1], cells), jobs))
        print(table(results, args.conditions))
    except StudyError as error:
        print(f"bias crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
