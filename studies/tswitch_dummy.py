#!/usr/bin/env python3
"""tswitch dummy ratio on the extracted cell"""

import argparse
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import issue10_tswitch as base
from issue10_tswitch import CONDITIONS, StudyError

STUDIES = Path(__file__).resolve().parent
ROOT = STUDIES.parent
RUNS = ROOT / "build" / "runs" / "tswitch-dummy"
SKOLD = ROOT / "target" / "release" / "skold"
EXTRACTED = ROOT / "build" / "extracted" / "tswitch.spice"
WORKERS = 2

# the spec's limits of dummy_ratio, and the study's target for the wiring from T to DMID
LIMITS = (0.5, 1.0)
COUPLING_TARGET = 0.1e-15
VCMR_LEVELS = [1.2, 1.3, 1.4, 1.5, 1.6, 1.7, 1.75]
SHARE_PCT_FS = base.SHARE_PCT_FS
PICK_DIGITS = 2


def with_ratio(spec_text, ratio):
    """The spec with its one dummy_ratio line set to ratio."""
    pattern = re.compile(r"(?m)^dummy_ratio[ \t]*=[ \t]*\S+[ \t]*$")
    found = pattern.findall(spec_text)
    if len(found) != 1:
        raise StudyError(f"the spec holds {len(found)} dummy_ratio lines, not one")
    return pattern.sub(f"dummy_ratio = {ratio:g}", spec_text)


def coupling(netlist, first, second):
    """Total capacitance in F between two nets of an extracted netlist; both nets must be there."""
    pair = {first.lower(), second.lower()}
    seen, total = set(), 0.0
    for number, line in enumerate(netlist.split("\n"), 1):
        words = line.split()
        if words[:1] == [".subckt"]:
            seen.update(word.lower() for word in words[2:])
        if not words or words[0].startswith(("*", ".")):
            continue
        seen.update(word.lower() for word in words[1:])
        if words[0][0] in "cC" and len(words) >= 4 and {words[1].lower(), words[2].lower()} == pair:
            try:
                value = float(words[3])
            except ValueError:
                raise StudyError(f"line {number}: capacitor value {words[3]!r}") from None
            if not (math.isfinite(value) and value >= 0):
                raise StudyError(f"line {number}: capacitor value {words[3]!r}")
            total += value
    missing = sorted(pair - seen)
    if missing:
        raise StudyError(f"the netlist has no net {', '.join(missing)}")
    return total


def dummy_of(sizing):
    """MN1's finger width and the dummy's drawn width in um, from a sizing file's tswitch cell."""
    cells = [c for c in sizing.get("switches", {}).get("cells", []) if c.get("kind") == "tswitch"]
    if len(cells) != 1:
        raise StudyError(f"the sizing holds {len(cells)} tswitch cells, not one")
    devices = cells[0].get("devices", {})
    try:
        series, dummy = devices["nmos"], devices["dummy"]
        widths = (series["w_um"] / series["fingers"], dummy["w_um"] / dummy["fingers"])
    except (KeyError, TypeError, ZeroDivisionError):
        raise StudyError(f"the tswitch cell's devices are incomplete: {devices!r}") from None
    if not all(isinstance(w, float) and math.isfinite(w) and w > 0 for w in widths):
        raise StudyError(f"the tswitch cell's widths {widths!r} are not positive")
    return widths


def to_lines(points, limits=LIMITS):
    """Offset and slope in the ratio of each point's injection, from its values at the two limits."""
    low, high = limits
    if not (low < high):
        raise StudyError(f"limits {limits!r} do not rise")
    lines = []
    for name, values in points.items():
        if len(values) != 2 or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in values
        ):
            raise StudyError(f"point {name}: {values!r} are not two finite values")
        slope = (values[1] - values[0]) / (high - low)
        lines.append((values[0] - slope * low, slope))
    if not lines:
        raise StudyError("no points to pick a ratio from")
    return lines


def envelope(lines, ratio):
    """The largest magnitude of the lines at a ratio."""
    return max(abs(offset + slope * ratio) for offset, slope in lines)


def best_ratio(points, limits=LIMITS):
    """The ratio whose worst residual over the points is least, with that residual.

    Each point gives its injection at the two limits, (at_low, at_high), linear in the ratio. The
    least of the upper envelope of |line| lies where two of the lines and their negatives cross,
    or at a limit; ties go to the smaller ratio. A least that the envelope would still lower past
    a limit means the null lies outside the limits, and is refused.
    """
    low, high = limits
    lines = to_lines(points, limits)
    signed = lines + [(-offset, -slope) for offset, slope in lines]
    candidates = {low, high}
    for (a1, b1), (a2, b2) in itertools.combinations(signed, 2):
        if b1 != b2:
            crossing = (a2 - a1) / (b1 - b2)
            if low < crossing < high:
                candidates.add(crossing)
    best = min(sorted(candidates), key=lambda ratio: envelope(lines, ratio))
    residual = envelope(lines, best)
    step = 1e-6 * (high - low)
    if best == low and envelope(lines, low - step) < residual:
        raise StudyError(f"the null lies below the least ratio {low}")
    if best == high and envelope(lines, high + step) < residual:
        raise StudyError(f"the null lies above the greatest ratio {high}")
    return best, residual


def null_ratio(values, limits=LIMITS):
    """The ratio at which one point's injection crosses zero, linear between the limits."""
    low, high = limits
    if values[1] == values[0]:
        return math.nan
    return low + (high - low) * values[0] / (values[0] - values[1])


def run(command, folder, name):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(str(c) for c in command)} exited with {done.returncode}; see {folder / name}.log")


def variant(spec_text, ratio):
    """Size, draw and extract the tswitch at one dummy ratio; its folder, schematic, extraction and widths."""
    folder = RUNS / f"ratio-{ratio:.3f}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spec = folder / "spec.toml"
    spec.write_text(with_ratio(spec_text, ratio))
    sizing = folder / "sizing.json"
    print(f"  ratio {ratio:g}: size, build and extract", flush=True)
    run([SKOLD, "size", "--spec", spec, "--tables", ROOT / "build" / "tables", "--out", sizing, "--jobs", "2"],
        folder, "size")
    run([SKOLD, "build", "--spec", spec, "--sizing", sizing, "--out", folder / "build"], folder, "build")

    # extract the variant alone, through a configuration that lists only its tswitch
    relative = folder.relative_to(ROOT)
    config = folder / "extract.toml"
    config.write_text(
        'include = "signoff/cdc.limits.toml"\n[library]\ncells = ["tswitch"]\n'
        f'layout = "{relative}/build/gds/{{cell}}.gds"\nschematic = "{relative}/build/netlists/{{cell}}.spice"\n'
    )
    if EXTRACTED.exists():
        EXTRACTED.unlink()
    run(["signoff", "extract", config.relative_to(ROOT), "tswitch"], folder, "extract")
    if not EXTRACTED.exists():
        raise StudyError(f"signoff extract wrote no {EXTRACTED}")
    shutil.copy(EXTRACTED, folder / "extracted.spice")
    try:
        widths = dummy_of(json.loads(sizing.read_text()))
    except ValueError as error:
        raise StudyError(f"{sizing}: {error}") from None
    return {
        "schematic": (folder / "build" / "netlists" / "tswitch.spice").read_text(),
        "extracted": (folder / "extracted.spice").read_text(),
        "widths": widths,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=ROOT / "build" / "sizing.json")
    parser.add_argument("--spec", default=ROOT / "specs" / "cdc.toml")
    options = parser.parse_args()
    if not SKOLD.exists():
        raise StudyError(f"{SKOLD} is missing: run make tool first")
    capacitors = base.load_capacitors(options.sizing, options.spec)
    spec_text = Path(options.spec).read_text()
    c_dmid = 2 * capacitors["c0"] + capacitors["cp_mid"] + capacitors["c_cds"]

    # The runs of the injection bench go into this study's folder.
    base.RUNS = RUNS
    RUNS.mkdir(parents=True, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    summary = []

    def report(line=""):
        print(line, flush=True)
        summary.append(line)

    points = [(c, v) for c in CONDITIONS for v in VCMR_LEVELS]

    def sweep(label, netlist):
        jobs = {p: pool.submit(base.bench, f"{label}-{p[0]}-{p[1]}", p[0], netlist, capacitors, vcmr=p[1])
                for p in points}
        return {p: job.result()["inj_pct_fs"] for p, job in jobs.items()}

    def table(title, values):
        report(title)
        report(f"  {'condition':12}" + "".join(f"{v:>9.3f}" for v in VCMR_LEVELS))
        for c in CONDITIONS:
            report(f"  {c:12}" + "".join(f"{values[(c, v)]:+9.4f}" for v in VCMR_LEVELS))
        outside = sum(abs(value) > SHARE_PCT_FS for value in values.values())
        report(f"  worst {base.worst(values.values()):+.4f} %FS, {outside} of {len(values)} outside "
               f"+-{SHARE_PCT_FS}")

    # Draw and extract the cell at both limits of the ratio
    print("\nlimit runs", flush=True)
    ends = {}
    for ratio in LIMITS:
        cell = variant(spec_text, ratio)
        c_td = coupling(cell["extracted"], "DMID", "t")
        report(f"ratio {ratio:g}: MN1 {cell['widths'][0]:g} um, MND {cell['widths'][1]:g} um, "
               f"T to DMID {c_td * 1e15:.4f} fF after extraction")
        if c_td > COUPLING_TARGET:
            raise StudyError(f"ratio {ratio:g}: {c_td * 1e15:.3f} fF from T to DMID, above the "
                             f"{COUPLING_TARGET * 1e15:g} fF that the dummy may not rely on")
        ends[ratio] = {**cell, "injection": sweep(f"limit-{ratio:g}", cell["extracted"])}
    for ratio in LIMITS:
        table(f"\ninjection in %FS, extracted, dummy ratio {ratio:g}, by condition and VCMR (V)",
              ends[ratio]["injection"])

    # Pick the ratio with the least worst residual, linear in the ratio between the limits
    lines = {p: tuple(ends[ratio]["injection"][p] for ratio in LIMITS) for p in points}
    nulls = [null_ratio(lines[p]) for p in points]
    best, residual = best_ratio(lines)
    chosen = round(best, PICK_DIGITS)
    report(f"\nnull ratio by point from {min(nulls):.3f} to {max(nulls):.3f}")
    report(f"least worst residual at ratio {best:.4f}: {residual:.4f} %FS, predicted")
    report(f"ratio for the spec, to {PICK_DIGITS} digits: {chosen:.{PICK_DIGITS}f}, predicted worst "
           f"{envelope(to_lines(lines), chosen):.4f} %FS")

    # Draw the chosen ratio and run it with and without the wiring from T to DMID
    print("\nchosen runs", flush=True)
    cell = variant(spec_text, chosen)
    c_td = coupling(cell["extracted"], "DMID", "t")
    report(f"\nratio {chosen:g}: MN1 {cell['widths'][0]:g} um, MND {cell['widths'][1]:g} um, "
           f"T to DMID {c_td * 1e15:.4f} fF after extraction")
    injection = sweep(f"chosen-{chosen:g}", cell["extracted"])
    table(f"injection in %FS, extracted, dummy ratio {chosen:g}", injection)
    if c_td > 0:
        bare = sweep(f"bare-{chosen:g}", base.without_coupling(cell["extracted"], "DMID", "t"))
        table(f"injection in %FS, extracted less T to DMID, dummy ratio {chosen:g}", bare)
    schematic = sweep(f"schematic-{chosen:g}", cell["schematic"])
    table(f"injection in %FS, schematic, dummy ratio {chosen:g}", schematic)
    predicted = {p: offset + slope * chosen for p, (offset, slope) in zip(lines, to_lines(lines))}
    report(f"largest difference from the prediction linear in the ratio: "
           f"{max(abs(injection[p] - predicted[p]) for p in points):.4f} %FS")

    # Find the highest VCMR that the drawn cell still resets
    print("\nreset runs", flush=True)
    kick = {c: CONDITIONS[c][2] * capacitors["c0"] * (1 + capacitors["full_scale"]) / c_dmid
            for c in base.RESET_POINTS}
    jobs = {}
    for c in base.RESET_POINTS:
        for level in base.RESET_SWEEP:
            for sign in (1, -1):
                jobs[(c, level, sign)] = pool.submit(
                    base.reset, f"reset-{c}-{level}-{sign:+d}", c, cell["schematic"], level, sign * kick[c], c_dmid)
    report(f"\nhighest VCMR at ss, 3.0 V whose reset of {c_dmid * 1e12:g} pF reaches 1 uV, both kick signs, "
           f"schematic at ratio {chosen:g}")
    report(f"  {'condition':11} {'kick':>7} {'in 3.5 us':>12} {'in 1.75 us':>12}")
    for c in base.RESET_POINTS:
        errors = [max(jobs[(c, level, sign)].result()[1] for sign in (1, -1)) for level in base.RESET_SWEEP]
        times = [max(jobs[(c, level, sign)].result()[0] for sign in (1, -1)) for level in base.RESET_SWEEP]
        full = base.level_text(base.RESET_SWEEP, errors, base.TARGET, "log")
        half = base.level_text(base.RESET_SWEEP, times, base.PHASE_A / 2, "linear")
        report(f"  {c:11} {kick[c]:7.3f} {full:>12} {half:>12}")
    pool.shutdown()
    (RUNS / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"\nsummary in {RUNS / 'summary.txt'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"tswitch_dummy: {error}", file=sys.stderr)
        sys.exit(1)
