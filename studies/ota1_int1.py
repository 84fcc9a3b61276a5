#!/usr/bin/env python3
"""ota1's margin against a bare capacitive load, and its settling in int1's phase B"""

import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
ROOT = STUDIES.parent
sys.path.insert(0, str(ROOT / "benches"))
import int1_loops as bench  # noqa: E402

RUNS = ROOT / "build" / "runs" / "ota1_int1"
LIMITS = ROOT / "signoff" / "cdc.limits.toml"
MODELS = bench.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
LOADS_PF = [0.5, 1, 2, 4, 11]
WORKERS = 2

# Phase B lasts half of the 7.8125 us cycle less the 20 ns non-overlap. The electrode steps
# 10 ns into it, and the run goes on to 8 us to find the value that the output settles to.
PHASE_B = 7.8125e-6 / 2 - 20e-9
EDGE_AT = 10e-9
RUN_TO = 8e-6
TOLERANCES = [1e-3, 1e-4, 1e-5]


def header(corner, folder):
    """The kit's models at one corner of the locked limits."""
    path = folder / "header.spice"
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    path.write_text(
        f"* {corner['name']}\n"
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}\n"
        f".lib {MODELS}/cornerRES.lib res_{res}\n"
        f".lib {MODELS}/cornerCAP.lib cap_{cap}\n"
        f".temp {corner['temp']}\n"
        f".param vdd={corner['vdd']}\n"
    )
    return path


def load_margin(corner, load_pf, v, netlist):
    """Unity-gain margin of ota1 with its output on a bare capacitor."""
    name = f"{corner['name']}_load_{load_pf:g}p"
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = [
        f"ota1 in unity gain on {load_pf:g} pF",
        f".include {header(corner, folder)}",
        f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        f"Ibn vdd ibn {v['ibn_ua']}u",
        f"Ibp ibp 0 {v['ibp_ua']}u",
        f"Vinp inp 0 {v['vcm']}",
        "Xdut inp inn s ibn ibp vdd 0 ota1",
        *bench.PROBE,
        f"Cload s 0 {load_pf}p",
        *bench.control(["op", *bench.injections("")]),
        ".end",
    ]
    bench.run(folder, "load", "\n".join(deck) + "\n", ["voltage.txt", "current.txt"])
    _, _, (pm, fu) = bench.loop_figures(folder, "")
    return pm, fu


def settling(corner, electrode, v, netlist):
    """Output of int1 in phase B after the worst electrode step, at x = +0.5 or -0.5."""
    name = f"{corner['name']}_step_{electrode}"
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)

    # swap the lumped sensor for its two electrodes, the chosen one at 1.5 C0 and stepping
    c0 = v["sensor_c0_pf"]
    rising = electrode == "dp"
    sensor = [
        f"Cdp dmid dp {c0 * (1.5 if rising else 0.5)}p",
        f"Cdn dmid dn {c0 * (0.5 if rising else 1.5)}p",
        f"Vdp dp 0 {'pwl(0 0 {edge} 0 {end} {vdd})' if rising else 0}",
        f"Vdn dn 0 {'{vdd}' if rising else 'pwl(0 {vdd} {edge} {vdd} {end} 0)'}",
        f".param edge={EDGE_AT} end={EDGE_AT + 1e-9}",
    ]
    lines = []
    for line in bench.network("b", v):
        lines += sensor if line.startswith("Csensor") else [line]
    deck = [
        f"int1 phase B after a step of {electrode.upper()}",
        f".include {header(corner, folder)}",
        f".include {netlist}",
        *(f".include {path}" for path in bench.SWITCHES),
        *lines,
        *bench.control([f"tran 0.1n {RUN_TO} 0 1n", "wrdata step.txt v(out)"]),
        ".end",
    ]
    bench.run(folder, "step", "\n".join(deck) + "\n", ["step.txt"])

    rows = []
    for line in (folder / "step.txt").read_text().splitlines()[1:]:
        time, value = (float(word) for word in line.split())
        rows.append((time, value))
    start = [value for time, value in rows if time <= EDGE_AT][-1]
    final = rows[-1][1]
    step = final - start
    times = []
    for tolerance in TOLERANCES:
        outside = [time for time, value in rows if abs(value - final) > tolerance * abs(step)]
        times.append(outside[-1] - EDGE_AT)
    end = [value for time, value in rows if time <= PHASE_B][-1]
    return step, times, (end - final) / step


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "ota1.spice"))
    args = parser.parse_args()
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        sys.exit(f"{netlist} is missing: run signoff extract signoff/cdc.toml ota1")

    v = bench.read_inputs(bench.SPEC, bench.SIZING)
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    lines = [
        f"ota1 from {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist}",
        f"C_cds {v['c_cds']:g} pF, C_int1 {v['c_int1']:g} pF, C_s2 {v['c_s2']:g} pF",
        "",
        "unity-gain margin on a bare load (deg at MHz)",
        "corner   " + "".join(f"{load:>16g} pF" for load in LOADS_PF),
    ]
    with ThreadPoolExecutor(WORKERS) as pool:
        for corner in corners:
            jobs = [pool.submit(load_margin, corner, load, v, netlist) for load in LOADS_PF]
            cells = [f"{pm:8.1f} at {fu / 1e6:6.3f}" for pm, fu in (job.result() for job in jobs)]
            lines.append(f"{corner['name']:9s}" + "".join(f"{cell:>19s}" for cell in cells))
            print(lines[-1], flush=True)

        lines += ["", "phase-B settling after the worst electrode step (us after the edge)"]
        lines.append("corner   step  output step (V)" + "".join(f"   to {t:g}" for t in TOLERANCES) + "   left at the phase end")
        for corner in corners:
            jobs = {e: pool.submit(settling, corner, e, v, netlist) for e in ("dp", "dn")}
            for electrode, job in jobs.items():
                step, times, left = job.result()
                lines.append(
                    f"{corner['name']:9s}{electrode.upper():5s}{step:16.4f}"
                    + "".join(f"{t * 1e6:9.3f}" for t in times)
                    + f"   {left:.1e}"
                )
                print(lines[-1], flush=True)

    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
