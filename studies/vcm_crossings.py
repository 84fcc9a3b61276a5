#!/usr/bin/env python3
"""vcm at the corner crossings"""

import argparse
import json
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
RESET_LIMIT = {-40: 1.68, 85: 1.49}
KICK_LIMIT = {-40: 1.796, 85: 1.721}
LOWEST = 1.2
# the tswitch study's conditions that match the crossings at 3.0 V
RESET_CONDITIONS = {"ss_cold_3v0": "ss_m40_3v0", "ss_hot": "ss_hot"}


def post_figures(bench, folder):
    """The figures that the bench's post script prints, from the files the run left."""
    if bench == "vcm_dc":
        return vcm_post.dc_figures(folder)
    dc = vcm_post.read_table(folder / "vcm_kick_op.dat", ["v(vcmr)"])[0][0]
    rows = vcm_post.read_table(folder / "vcm_kick.dat", ["time", "v(vcmr)", "v(dmid)", "i(vivr)", "i(vivx)"])
    return vcm_post.figures(rows, dc)


def window(crossing):
    """Lowest and highest VCMR that a crossing allows."""
    temp = {**crossings.CROSSINGS, **crossings.LOCKED}[crossing][1]
    return LOWEST, RESET_LIMIT.get(temp, min(RESET_LIMIT.values()))


def kick_limit(crossing):
    """Highest VCMR that a kick may reach at a crossing."""
    temp = {**crossings.CROSSINGS, **crossings.LOCKED}[crossing][1]
    return KICK_LIMIT.get(temp, min(KICK_LIMIT.values()))


def run_bench(bench, names, out, jobs):
    print(f"vcm crossings: {bench} at {', '.join(names)}", flush=True)
    sources = crossings.assemble(bench, ROOT)
    results = {}
    with ThreadPoolExecutor(jobs) as pool:
        jobs = {
            (name, label): pool.submit(crossings.run, bench, name, source, out, label)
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
    kicks = run_bench("vcm_kick", names, out, args.jobs)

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
        held = low <= end_low and end_high <= high and low <= vcmr <= high and peak <= kick_limit(name)
        failed |= not held
        summary[name] = {"vcmr": vcmr, "end_low": end_low, "end_high": end_high, "peak": peak, "low": low,
                         "high": high, "kick_limit": kick_limit(name), "vcmx": levels[(name, "")]["vcmx"],
                         "vcmx_margin_mv": levels[(name, "")]["vcmx_margin_mv"]}
        print(f"  {name}: VCMR {vcmr:.4f} V, {end_low:.4f} to {end_high:.4f} V at the ends of phase A, "
              f"window {low} to {high} V, peak {peak:.4f} V against {kick_limit(name)} V: "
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
        print(f"  {name}: VCMR {vcmr:.4f} V settles to 1 uV in {settle * 1e6:.3f} us: "
              f"{'resets in half of phase A' if resets else 'MISSED'}", flush=True)
    (out / "vcm_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
