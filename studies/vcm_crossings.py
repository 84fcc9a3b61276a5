#!/usr/bin/env python3
"""vcm at the corner crossings"""

import argparse
import json
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
ROOT = STUDIES.parent
sys.path.insert(0, str(STUDIES))
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
import issue10_tswitch  # noqa: E402
import vcm_post  # noqa: E402

# the tswitch's reset limits at ss and 3.0 V by temperature, in half of phase A and in the whole
# The tswitch study ran at 3.0 V only, so at 3.6 V the window ends at the switches' highest level
# and a kick's peak is not judged.
RESET_LIMIT = {-40: 1.68, 85: 1.49}
KICK_LIMIT = {-40: 1.796, 85: 1.721}
LOWEST, HIGHEST = 1.2, 1.75
STUDIED_VDD = 3.0
# the tswitch study's conditions whose transistors match the crossings at 3.0 V
RESET_CONDITIONS = {"ss_cold_3v0": "ss_m40_3v0", "ss_hot": "ss_hot", "ss_hot_bcs": "ss_hot"}


def post_figures(bench, folder):
    """The figures that the bench's post script prints, from the files the run left."""
    if bench == "vcm_dc":
        return vcm_post.dc_figures(folder)
    dc = vcm_post.read_table(folder / "vcm_kick_op.dat", ["v(vcmr)"])[0][0]
    rows = vcm_post.read_table(folder / "vcm_kick.dat", ["time", "v(vcmr)", "v(dmid)", "i(vivr)", "i(vivx)"])
    return vcm_post.figures(rows, dc)


def window(crossing):
    """Lowest and highest VCMR that a crossing allows."""
    _, temp, vdd, _ = {**crossings.CROSSINGS, **crossings.LOCKED}[crossing]
    if vdd > STUDIED_VDD:
        return LOWEST, HIGHEST
    return LOWEST, RESET_LIMIT.get(temp, min(RESET_LIMIT.values()))


def kick_limit(crossing):
    """Highest VCMR that a kick may reach at a crossing, or None where the study gives none."""
    _, temp, vdd, _ = {**crossings.CROSSINGS, **crossings.LOCKED}[crossing]
    if vdd > STUDIED_VDD:
        return None
    return KICK_LIMIT.get(temp, min(KICK_LIMIT.values()))


def with_currents(deck, currents):
    """A kick deck whose ideal IVR and IVX take the currents (A) that the bias cell gives."""
    for name, value in currents.items():
        line = f".param {name} = 0.25u"
        if line not in deck:
            raise ValueError(f"the kick deck has no line '{line}'")
        deck = deck.replace(line, f".param {name} = {value:.6g}")
    return deck


def run_kick(name, source, out, label, currents):
    """One crossing of the kick bench at the bias cell's currents of that crossing."""
    folder = out / "vcm_kick" / "_".join(part for part in (name, label) if part)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(source.parents[2] / "spice" / ".spiceinit", folder / ".spiceinit")
    deck = with_currents(crossings.retarget((source / "run.sp").read_text(), name), currents)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited {result.returncode}, see {folder / 'run.log'}")
    return crossings.figures(log)


def run_bench(bench, names, out, jobs, currents=None):
    print(f"vcm crossings: {bench} at {', '.join(names)}", flush=True)
    sources = crossings.assemble(bench, ROOT)
    results = {}
    with ThreadPoolExecutor(jobs) as pool:
        jobs = {
            (name, label): (
                pool.submit(run_kick, name, source, out, label, currents[name])
                if currents
                else pool.submit(crossings.run, bench, name, source, out, label)
            )
            for name in names
            for label, source in sources.items()
        }
        for (name, label), job in jobs.items():
            figures = job.result()
            folder = out / bench / "_".join(part for part in (name, label) if part)
            figures.update(post_figures(bench, folder))
            results[(name, label)] = figures
            text = ", ".join(f"{key}={value:.6g}" for key, value in figures.items())
            print(f"  {bench} {name} {label}: {text}", flush=True)
    return results


def reset_time(name, condition, vcmr, kick, c_dmid):
    """The tswitch's settling to 1 uV at the worse sign of the kick, in s."""
    netlist = (ROOT / "build" / "signoff" / "cdc.sim.vcm_kick" / "netlists" / "tswitch.spice").read_text()
    times = [
        issue10_tswitch.reset(f"vcm-{name}-{sign:+d}", condition, netlist, vcmr, sign * kick, c_dmid)[0]
        for sign in (1, -1)
    ]
    return max(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    args = parser.parse_args()
    out = ROOT / args.out
    names = list(crossings.CROSSINGS) + ["ss_hot"]

    levels = run_bench("vcm_dc", names, out, args.jobs)
    currents = {
        name: {"ivr": levels[(name, "")]["ivr_ua"] * 1e-6, "ivx": levels[(name, "")]["ivx_ua"] * 1e-6}
        for name in names
    }
    kicks = run_bench("vcm_kick", names, out, args.jobs, currents)

    # each level against its window
    failed = False
    print("vcm crossings: VCMR against the window of its temperature", flush=True)
    summary = {}
    for name in names:
        low, high = window(name)
        vcmr = levels[(name, "")]["vcmr"]
        ends = [kicks[(name, label)] for label in ("x_-0.5", "x_0.5")]
        end_low = min(figures["vcmr_end_low"] for figures in ends)
        end_high = max(figures["vcmr_end_high"] for figures in ends)
        peak = max(figures["vcmr_peak"] for figures in ends)
        limit = kick_limit(name)
        held = low <= end_low and end_high <= high and low <= vcmr <= high and (limit is None or peak <= limit)
        failed |= not held
        summary[name] = {"vcmr": vcmr, "ivr_ua": levels[(name, "")]["ivr_ua"], "end_low": end_low, "end_high": end_high, "peak": peak, "low": low,
                         "high": high, "kick_limit": kick_limit(name), "vcmx": levels[(name, "")]["vcmx"],
                         "vcmx_margin_mv": levels[(name, "")]["vcmx_margin_mv"]}
        print(f"  {name}: IVR {levels[(name, '')]['ivr_ua']:.4f} uA, VCMR {vcmr:.4f} V, {end_low:.4f} to {end_high:.4f} V at the ends of phase A, "
              f"window {low} to {high} V, peak {peak:.4f} V against {limit or 'no limit at this supply'}"
              f"{'' if limit is None else ' V'}: "
              f"{'held' if held else 'MISSED'}", flush=True)

    # the tswitch's reset at 3.0 V with the drawn VCMR
    spec = issue10_tswitch.load_capacitors(ROOT / "build" / "sizing.json", ROOT / "specs" / "cdc.toml")
    c_dmid = 2 * spec["c0"] + spec["cp_mid"] + spec["c_cds"]
    kick = 3.0 * spec["c0"] * (1 + spec["full_scale"]) / c_dmid
    print(f"vcm crossings: tswitch reset at 3.0 V, {c_dmid * 1e12:.2f} pF on DMID, kick {kick:.3f} V", flush=True)
    for name, condition in RESET_CONDITIONS.items():
        vcmr = levels[(name, "")]["vcmr"]
        settle = reset_time(name, condition, vcmr, kick, c_dmid)
        resets = settle <= issue10_tswitch.PHASE_A / 2
        failed |= not resets
        summary[name]["reset_us"] = settle * 1e6
        verdict = "resets in half of phase A" if resets else (
            "MISSED half of phase A, resets within it" if settle <= issue10_tswitch.PHASE_A else "MISSED")
        print(f"  {name}: VCMR {vcmr:.4f} V settles to 1 uV in {settle * 1e6:.3f} us: {verdict}", flush=True)
    (out / "vcm_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
