#!/usr/bin/env python3
"""tswitch turn-off charge with AD and ADN from the drawn clkgen"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
ROOT = STUDIES.parent
RUNS = ROOT / "build" / "runs" / "clkgen_tswitch_inj"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
WORKERS = 2
PERIOD = 7.8125e-6
T_EDGE = 100e-9
BEFORE = 20e-9
AFTER = 40e-9

CORNERS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 85, 3.0), "ff_cold": ("ff", -40, 3.6)}
VCMR_LEVELS = [1.2, 1.5, 1.75]


class StudyError(Exception):
    pass


def ngspice(folder, name):
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stdout + done.stderr):
        raise StudyError(f"{name}: ngspice failed; see {folder / 'run.log'}")
    return done.stdout


def prepare(name, cell):
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if not extracted.exists():
        raise StudyError(f"{extracted} is missing: run signoff extract signoff/cdc.toml {cell}")
    shutil.copy(extracted, folder / f"{cell}.spice")
    return folder


def header(title, corner, cell):
    process, temp, vdd = CORNERS[corner]
    return [title, f".lib cornerMOShv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}", f".include {cell}.spice"]


def edges_of(rows, vdd):
    """AD and ADN around AD's fall after the clock's fall at one period, times from AD's
    crossing of VDD/2."""
    crossing = None
    for (t0, a0, _), (t1, a1, _) in zip(rows, rows[1:]):
        if t0 >= PERIOD and a0 >= vdd / 2 > a1:
            crossing = t0 + (a0 - vdd / 2) / (a0 - a1) * (t1 - t0)
            break
    if crossing is None:
        raise StudyError("AD does not fall after the clock's fall")
    window = [(t - crossing, a, b) for t, a, b in rows if -BEFORE <= t - crossing <= AFTER]
    if len(window) < 10:
        raise StudyError(f"only {len(window)} points of AD's fall")
    return window


def read_rows(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        values = [float(v) for v in line.split()]
        if len(values) != 4:
            raise StudyError(f"{path}: a line of {len(values)} columns")
        rows.append((values[0], values[1], values[3]))
    return rows


def clkgen_edges(corner):
    name = f"clkgen_{corner}"
    folder = prepare(name, "clkgen")
    body = (ROOT / "benches" / "clkgen.sp").read_text().split("\n")[1:]
    body = [line.replace("$ROOT", str(ROOT)) for line in body if line.strip().lower() != ".end"]
    body = [line + "\nwrdata ad_edge.txt v(ad) v(adn)" if line.startswith("tran ") else line for line in body]
    (folder / "run.sp").write_text("\n".join(header("clkgen edges for the tswitch", corner, "clkgen") + body + [".end"]) + "\n")
    ngspice(folder, name)
    return edges_of(read_rows(folder / "ad_edge.txt"), CORNERS[corner][2])


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def inject(corner, vcmr, edges):
    """inj_pct_fs of the extracted tswitch with ideal 1 ns edges and with the clkgen's edges."""
    out = {}
    for kind in ["ideal", "clkgen"]:
        name = f"tswitch_{corner}_{vcmr}_{kind}"
        folder = prepare(name, "tswitch")
        body = (ROOT / "benches" / "tswitch_inj.sp").read_text().split("\n")[1:]
        body = [line for line in body if line.strip().lower() != ".end"]
        body = [f".include {ROOT / 'build' / 'noise' / 'network.spice'}" if line.startswith(".include") else line for line in body]
        body = [f".param vcmr = {vcmr}" if line.startswith(".param vcmr") else line for line in body]
        if kind == "clkgen":
            # replay AD and ADN with AD's mid-rail crossing at t_edge, rails moved by -vcmr
            first = edges[0]
            ad = [(0.0, first[1] - vcmr)] + [(T_EDGE + t, a - vcmr) for t, a, _ in edges]
            adn = [(0.0, first[2] - vcmr)] + [(T_EDGE + t, b - vcmr) for t, _, b in edges]
            body = [f"Va a 0 {pwl(ad)}" if line.startswith("Va ") else line for line in body]
            body = [f"Vab ab 0 {pwl(adn)}" if line.startswith("Vab ") else line for line in body]
        (folder / "run.sp").write_text("\n".join(header("tswitch injection, clkgen study", corner, "tswitch") + body + [".end"]) + "\n")
        text = ngspice(folder, name)
        found = re.findall(r"(?m)^inj_pct_fs = (\S+)$", text)
        if len(found) != 1:
            raise StudyError(f"{name}: no inj_pct_fs in the log")
        out[kind] = float(found[0])
    print(f"  {corner} VCMR {vcmr}: ideal {out['ideal']:+.4f} %FS, clkgen {out['clkgen']:+.4f} %FS", flush=True)
    return out


def main():
    print("reading AD and ADN from the extracted clkgen", flush=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        edges = dict(zip(CORNERS, pool.map(clkgen_edges, CORNERS)))
    for corner, window in edges.items():
        vdd = CORNERS[corner][2]
        ten = next(t for t, a, _ in window if a <= 0.1 * vdd)
        ninety = max(t for t, a, _ in window if t <= 0 and a >= 0.9 * vdd)
        skew = next(t for t, _, b in window if b >= vdd / 2)
        print(f"  {corner}: AD falls 90 % to 10 % in {(ten - ninety) * 1e9:.2f} ns, ADN crosses mid-rail {skew * 1e9:+.2f} ns after AD")
    jobs = [(corner, vcmr) for corner in CORNERS for vcmr in VCMR_LEVELS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: inject(*job, edges[job[0]]), jobs))
    print("corner   VCMR   ideal %FS  clkgen %FS")
    for (corner, vcmr), result in zip(jobs, results):
        print(f"{corner:8} {vcmr:5}  {result['ideal']:+.4f}    {result['clkgen']:+.4f}")
    worst = max(abs(r["clkgen"]) for r in results)
    print(f"largest |inj_pct_fs| with the clkgen's edges: {worst:.4f} %FS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"clkgen_tswitch_inj: {error}", file=sys.stderr)
        sys.exit(2)
