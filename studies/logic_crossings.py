#!/usr/bin/env python3
"""clkgen and edrv benches at the crossings"""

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
RUNS = ROOT / "build" / "runs" / "logic_crossings"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
WORKERS = 2

CONDITIONS = {
    "tt": ("tt", 27, 3.3),
    "ss_hot": ("ss", 85, 3.0),
    "ff_cold": ("ff", -40, 3.6),
    "ss_m40_3v6": ("ss", -40, 3.6),
    "ff_85_3v0": ("ff", 85, 3.0),
    "ss_m40_3v0": ("ss", -40, 3.0),
    "ff_85_3v6": ("ff", 85, 3.6),
}

# figure, bound and whether the bound is a least (True) or a greatest (False)
BARS = {
    "clkgen": [
        ("nonoverlap_ns", 20, True),
        ("order", 1, True),
        ("delay_ns", 30, True),
        ("phase_ns", 3500, True),
        ("ad_fall_ns", 2, False),
        ("rst_hold", 1, True),
        ("idd_ua", 1.0, False),
    ],
    "edrv": [
        ("settle_ns", 1750, False),
        ("skew_ns", 5, False),
        ("logic", 1, True),
        ("idd_ua", 1.2, False),
    ],
}


class StudyError(Exception):
    pass


def read_figures(text, names, name="run"):
    """The figures a bench echoes as 'name = number'; a missing or garbled one fails."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S*)$", line.strip())
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{name}: {match.group(1)} reads '{match.group(2)}'")
    missing = [figure for figure in names if figure not in figures]
    if missing:
        raise StudyError(f"{name}: no {', '.join(missing)} in the log")
    return figures


def misses(cell, figures):
    """The bars a run's figures miss, as text."""
    out = []
    for figure, bound, least in BARS[cell]:
        value = figures[figure]
        if (least and value < bound) or (not least and value > bound):
            out.append(f"{figure} {value:g} {'<' if least else '>'} {bound:g}")
    return out


def worst(cell, runs):
    """The condition with the least margin on each bar, whatever the order of the runs."""
    out = {}
    for figure, bound, least in BARS[cell]:
        ranked = sorted(runs.items(), key=lambda item: (item[1][figure] if least else -item[1][figure], item[0]))
        out[figure] = ranked[0][0]
    return out


def deck(cell, condition):
    process, temp, vdd = CONDITIONS[condition]
    body = (ROOT / "benches" / f"{cell}.sp").read_text().split("\n")[1:]
    body = [line.replace("$ROOT", str(ROOT)) for line in body if line.strip().lower() != ".end"]
    lines = [f"{cell} at {condition}, crossing study", f".lib cornerMOShv.lib mos_{process}", f".temp {temp}"]
    lines += [f".param vdd={vdd}", f".include {cell}.spice", *body, ".end"]
    return "\n".join(lines) + "\n"


def run(cell, condition):
    name = f"{cell}_{condition}"
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not extracted.exists():
        raise StudyError(f"{extracted} is missing: run signoff extract signoff/cdc.toml {cell}")
    shutil.copy(extracted, folder / f"{cell}.spice")
    (folder / "run.sp").write_text(deck(cell, condition))
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stdout + done.stderr):
        raise StudyError(f"{name}: ngspice failed; see {folder / 'run.log'}")
    figures = read_figures(done.stdout, [figure for figure, _, _ in BARS[cell]], name)
    print(f"  {name}: " + ", ".join(f"{k} {v:g}" for k, v in figures.items()), flush=True)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(STUDIES / "logic-crossings.md"))
    args = parser.parse_args()
    jobs = [(cell, condition) for cell in BARS for condition in CONDITIONS]
    print(f"running {len(jobs)} benches on {WORKERS} workers", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    table = dict(zip(jobs, results))

    lines = ["# clkgen and edrv at the crossings", ""]
    lines += [
        "Each cell's bench (benches/clkgen.sp and benches/edrv.sp) was run on its extracted netlist",
        "(`signoff extract signoff/cdc.toml CELL`) with the kit's MOS corner library at the",
        "signoff corners and the four crossings, by `python3 studies/logic_crossings.py`. Neither",
        "cell holds an rppd or a MIM device, so the passives swapped against the transistors leave",
        "every figure as it is and were not run.",
        "",
    ]
    failed = False
    for cell, bars in BARS.items():
        names = [figure for figure, _, _ in bars]
        lines += [f"## {cell}", "", "| condition | " + " | ".join(names) + " | misses |"]
        lines += ["|---" * (len(names) + 2) + "|"]
        runs = {condition: table[(cell, condition)] for condition in CONDITIONS}
        for condition, figures in runs.items():
            missed = misses(cell, figures)
            failed |= bool(missed)
            values = " | ".join(f"{figures[name]:.4g}" for name in names)
            lines.append(f"| {condition} | {values} | {'; '.join(missed) or 'none'} |")
        least = worst(cell, runs)
        lines += ["", "Least margin: " + ", ".join(f"{figure} at {condition}" for figure, condition in least.items()) + ".", ""]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"logic_crossings: {error}", file=sys.stderr)
        sys.exit(2)
