#!/usr/bin/env python3
"""tswitch reset and leakage at the crossings"""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
RUNS = STUDIES.parent / "build" / "runs" / "issue7"
NETLIST = STUDIES.parent / "netlists" / "tswitch.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
WORKERS = 2

CONDITIONS = {
    "tt_27_3v3": ("tt", 27, 3.3),
    "ss_m40_3v0": ("ss", -40, 3.0),
    "ss_85_3v0": ("ss", 85, 3.0),
    "ff_85_3v6": ("ff", 85, 3.6),
    "ff_85_3v0": ("ff", 85, 3.0),
}
RESET_CONDITIONS = ["tt_27_3v3", "ss_m40_3v0", "ss_85_3v0", "ff_85_3v6"]
LEAK_CONDITIONS = ["ff_85_3v0", "ff_85_3v6"]
STACKS = ["short", "long"]
STEP = 1.65
PHASE_A = 3.5e-6
C_DMID = 5e-12
TARGET = 1e-6
SWEEPS = {
    "ss_m40_3v0": [round(1.30 + 0.025 * k, 3) for k in range(25)],
    "ss_85_3v0": [round(1.30 + 0.025 * k, 3) for k in range(21)],
}
VARIANTS = [(0.6, 1.2), (0.6, 2.4), (1.2, 1.2)]


def run(deck, name, condition, widths=None, **params):
    """Run one deck in its own folder and return its result lines."""
    process, temp, vdd = CONDITIONS[condition]
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for source in (STUDIES / deck, NETLIST, SPICEINIT):
        shutil.copy(source, folder / source.name)

    # Widen MN1 and MN2 in the run folder's copy only
    if widths:
        netlist = (folder / "tswitch.spice").read_text()
        netlist = netlist.replace("XMN1 DMID A T VSS sg13_hv_nmos w=0.6u",
                                  f"XMN1 DMID A T VSS sg13_hv_nmos w={widths[0]}u")
        netlist = netlist.replace("XMN2 T A VCMR VSS sg13_hv_nmos w=0.6u",
                                  f"XMN2 T A VCMR VSS sg13_hv_nmos w={widths[1]}u")
        (folder / "tswitch.spice").write_text(netlist)
    values = " ".join(f"{key}={value:.6g}" for key, value in {"vdd": vdd, **params}.items())
    (folder / "corner.inc").write_text(
        f".lib cornerMOShv.lib mos_{process}\n.temp {temp}\n.param {values}\n"
    )
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True
    )
    (folder / "run.log").write_text(done.stdout + done.stderr)
    results = {}
    for match in re.finditer(r"^result (\w+) (\S+)", done.stdout, re.MULTILINE):
        results[match.group(1)] = float(match.group(2))
    print(f"  {name}: {len(results)} results", flush=True)
    return folder, results


def read_columns(path):
    rows = []
    for line in path.read_text().splitlines():
        try:
            rows.append([float(item) for item in line.split()])
        except ValueError:
            continue
    return rows


def interpolate_log(xs, ys, x):
    for k in range(len(xs) - 1):
        if xs[k] <= x <= xs[k + 1]:
            share = (x - xs[k]) / (xs[k + 1] - xs[k])
            return math.exp(math.log(ys[k]) + share * (math.log(ys[k + 1]) - math.log(ys[k])))
    return float("nan")


def crossing(xs, ys, limit):
    for k in range(len(xs) - 1):
        if ys[k] <= limit < ys[k + 1]:
            share = math.log(limit / ys[k]) / math.log(ys[k + 1] / ys[k])
            return xs[k] + share * (xs[k + 1] - xs[k])
    return float("nan")


def settling(folder):
    """Settling time to 1 uV and the tail time constant from reset.dat."""
    rows = read_columns(folder / "reset.dat")
    times = [row[0] for row in rows]
    errors = [abs(row[1]) for row in rows]
    outside = [t for t, e in zip(times, errors) if e > TARGET]
    settle = outside[-1] if outside else 0.0
    if outside and outside[-1] >= times[-1]:
        settle = float("inf")
    tail = [(t, math.log(e)) for t, e in zip(times, errors) if 1e-5 <= e <= 1e-3]
    tau = float("nan")
    if len(tail) > 2 and tail[-1][0] > tail[0][0]:
        tau = (tail[-1][0] - tail[0][0]) / (tail[0][1] - tail[-1][1])
    return settle, tau


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    limit_ron = PHASE_A / (C_DMID * math.log(STEP / TARGET))
    print(f"largest on-resistance for 1 uV in {PHASE_A * 1e6:.1f} us: {limit_ron / 1e3:.1f} kohm")

    # Find VCMR of both stacks
    print("stack runs", flush=True)
    jobs = {c: pool.submit(run, "vcm_stack.sp", f"vcm_stack-{c}", c) for c in CONDITIONS}
    stack = {c: job.result()[1] for c, job in jobs.items()}
    print("\nVCMR of the two-diode stand-in (short 1u/1u, long 2u/5u), 0.25 uA")
    print(f"{'condition':12} {'short V':>8} {'long V':>8} {'VT top short':>13} {'VT top long':>12}")
    for c, r in stack.items():
        print(f"{c:12} {r['vcmr_short']:8.3f} {r['vcmr_long']:8.3f} "
              f"{r['vth_top_short']:13.3f} {r['vth_top_long']:12.3f}")
    levels = sorted({round(stack[c][f"vcmr_{s}"], 4) for c in RESET_CONDITIONS for s in STACKS})

    # Sweep the on-resistance against VCMR
    print("\non-resistance sweeps", flush=True)
    jobs = {c: pool.submit(run, "tswitch_ron.sp", f"tswitch_ron-{c}", c) for c in RESET_CONDITIONS}
    sweeps = {}
    for c, job in jobs.items():
        rows = read_columns(job.result()[0] / "ron.dat")
        sweeps[c] = ([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows])
    print("\non-resistance in kohm at each VCMR level (rows) and condition (columns)")
    print(f"{'VCMR V':>7} " + " ".join(f"{c:>11}" for c in RESET_CONDITIONS))
    for level in levels:
        cells = [interpolate_log(sweeps[c][0], sweeps[c][1], level) / 1e3 for c in RESET_CONDITIONS]
        print(f"{level:7.3f} " + " ".join(f"{cell:11.4g}" for cell in cells))
    print("\nhighest VCMR that keeps the on-resistance below the limit, and VT of MN2 there")
    for c in RESET_CONDITIONS:
        vcmr, ron, vth = sweeps[c]
        edge = crossing(vcmr, ron, limit_ron)
        vth_edge = interpolate_log(vcmr, vth, edge)
        vdd = CONDITIONS[c][2]
        print(f"  {c:12} VCMR {edge:.3f} V, VT {vth_edge:.3f} V, overdrive {vdd - edge - vth_edge:.3f} V")

    # Settle DMID from both steps
    print("\nreset transients", flush=True)
    cases = []
    for c in RESET_CONDITIONS:
        for level in levels:
            for sign in (1, -1):
                cases.append((c, level, sign))
    for c, sweep in SWEEPS.items():
        for level in sweep:
            for sign in (1, -1):
                if (c, level, sign) not in cases:
                    cases.append((c, level, sign))
    jobs = {}
    for c, level, sign in cases:
        name = f"tswitch_reset-{c}-{level:.4f}-{'up' if sign > 0 else 'down'}"
        jobs[(c, level, sign)] = pool.submit(
            run, "tswitch_reset.sp", name, c, vcmr=level, step=sign * STEP, c_dmid=C_DMID
        )
    print("\nreset of DMID from a +-1.65 V step, 5 pF, 3.5 us")
    print(f"{'condition':12} {'VCMR V':>7} {'step':>5} {'Ron kohm':>9} {'tau ns':>7} "
          f"{'tail ns':>8} {'t(1uV) us':>10} {'error uV':>10} {'static uV':>10}")
    settle_times = {}
    final_errors = {}
    for (c, level, sign), job in sorted(jobs.items()):
        folder, r = job.result()
        settle, tail = settling(folder)
        settle_times[(c, level, sign)] = settle
        ron = interpolate_log(sweeps[c][0], sweeps[c][1], level)
        reached = r.get("final_time", 0) >= PHASE_A * (1 - 1e-6)
        final_errors[(c, level, sign)] = r["error_final"] if reached else float("inf")
        error = r["error_final"] * 1e6 if reached else float("nan")
        print(f"{c:12} {level:7.3f} {'+' if sign > 0 else '-':>5} {ron / 1e3:9.3g} "
              f"{ron * C_DMID * 1e9:7.1f} {tail * 1e9:8.1f} {settle * 1e6:10.2f} "
              f"{error:10.3g} {r['error_static'] * 1e6:10.2g}")

    # Find the VCMR where the step no longer settles
    print("\nhighest VCMR that settles the + step to 1 uV, with VT of MN2 and the overdrive there")
    for c, sweep in SWEEPS.items():
        vdd = CONDITIONS[c][2]
        errors = [abs(final_errors[(c, level, 1)]) for level in sweep]
        times = [settle_times[(c, level, 1)] for level in sweep]
        edges = {
            PHASE_A: crossing(sweep, errors, TARGET),
            PHASE_A / 2: crossing(sweep, [t if t > 0 else 1e-12 for t in times], PHASE_A / 2),
        }
        for budget, edge in edges.items():
            vth = interpolate_log(sweeps[c][0], sweeps[c][2], edge)
            print(f"  {c:12} within {budget * 1e6:4.2f} us: VCMR {edge:.3f} V, "
                  f"VT {vth:.3f} V, overdrive {vdd - edge - vth:.3f} V")

    # Try wider switches at the cold level
    print("\nwider MN1 and MN2 at ss_m40_3v0, + step", flush=True)
    jobs = {}
    for widths in VARIANTS:
        for level in (round(stack["ss_m40_3v0"]["vcmr_long"], 4), 1.8):
            name = f"tswitch_reset-ss_m40_3v0-{level:.4f}-up-mn1_{widths[0]}-mn2_{widths[1]}"
            jobs[(widths, level)] = pool.submit(
                run, "tswitch_reset.sp", name, "ss_m40_3v0", widths=widths, vcmr=level, step=STEP,
                c_dmid=C_DMID,
            )
    print(f"{'MN1 um':>7} {'MN2 um':>7} {'VCMR V':>7} {'tail ns':>8} {'t(1uV) us':>10} {'error uV':>10}")
    for (widths, level), job in jobs.items():
        folder, r = job.result()
        settle, tail = settling(folder)
        print(f"{widths[0]:7.1f} {widths[1]:7.1f} {level:7.3f} {tail * 1e9:8.1f} "
              f"{settle * 1e6:10.2f} {r['error_final'] * 1e6:10.3g}")

    # Compare leakage at 3.0 V and 3.6 V
    print("\nleakage runs", flush=True)
    jobs = {}
    for c in LEAK_CONDITIONS:
        for s in STACKS:
            level = stack[c][f"vcmr_{s}"]
            jobs[(c, s)] = pool.submit(run, "tswitch_leak.sp", f"tswitch_leak-{c}-{s}", c, vcmr=level)
    print("\noff-state leakage at ff, 85 C in pA (single devices W = 1 um, VGS = 0)")
    print(f"{'condition':12} {'stack':>6} {'drop V':>7} {'DMID':>8} {'n 0.45':>7} {'n 1.0':>7} "
          f"{'p 0.40':>7} {'p 1.0':>7} {'fixed 1.65 V: n 0.45':>21} {'n 1.0':>7} {'p 0.40':>7} {'p 1.0':>7}")
    for (c, s), job in jobs.items():
        r = job.result()[1]
        drop = CONDITIONS[c][2] - stack[c][f"vcmr_{s}"]
        print(f"{c:12} {s:>6} {drop:7.3f} {r['dmid_leak'] * 1e12:8.4f} "
              f"{r['nmos_short_ids'] * 1e12:7.2f} {r['nmos_long_ids'] * 1e12:7.2f} "
              f"{r['pmos_short_ids'] * 1e12:7.2f} {r['pmos_long_ids'] * 1e12:7.2f} "
              f"{r['nmos_short_fixed_ids'] * 1e12:21.2f} {r['nmos_long_fixed_ids'] * 1e12:7.2f} "
              f"{r['pmos_short_fixed_ids'] * 1e12:7.2f} {r['pmos_long_fixed_ids'] * 1e12:7.2f}")
    pool.shutdown()
    return 0


if __name__ == "__main__":
    sys.exit(main())
