#!/usr/bin/env python3
"""tswitch injection and reset sizing"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
ROOT = STUDIES.parent
RUNS = ROOT / "build" / "runs" / "issue10"
BENCH = ROOT / "benches" / "tswitch_inj.sp"
TODAY = ROOT / "netlists" / "tswitch.spice"
EXTRACTED = ROOT / "build" / "signoff" / "cdc.sim.tswitch_inj" / "netlists" / "tswitch.spice"
RECOMMENDED_EXTRACTED = STUDIES / "tswitch_recommended_extracted.spice"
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
SIGNOFF_CORNERS = ["tt", "ss_hot", "ff_cold"]
VCMR_LEVELS = [1.2, 1.5, 1.75]
SHARE_PCT_FS = 0.04
FIGURES = ["inj_fc", "inj_pin_fc", "dmid_step_uv", "inj_pct_fs"]

# the reset of the second review's case 2
PHASE_A = 3.5e-6
TARGET = 1e-6
RESET_SWEEP = [round(1.10 + 0.025 * k, 3) for k in range(31)]
RESET_POINTS = {"ss_m40_3v0": 1.61, "ss_hot": 1.43}
REVIEW_LOAD = (5e-12, 1.65)

# sg13_hv_nmos model card at tt: TOXO, LOV with pre_layout = 1, and the oxide's permittivity
TOXO = 7.4256e-9
LOV = 63.866e-9
EPSILON_OX = 3.9 * 8.854e-12
LENGTH = 0.45e-6

WIDTHS = [0.43, 0.5, 0.6, 0.7]
FINGERS = [1, 2, 3]
RATIOS = [round(0.50 + 0.01 * k, 2) for k in range(51)]
EDGES = ["0.3n", "1n", "2n", "5n", "10n"]
SKEWS = ["-1n", "-0.5n", "0.5n", "1n"]


class StudyError(Exception):
    pass


class OutsideSweep(StudyError):
    """The limit lies below or above every level of the sweep."""


def load_capacitors(sizing_path, spec_path):
    """C0, C_p,mid and C_cds in F and the full scale, from the sizing and the spec."""
    try:
        sizing = json.loads(Path(sizing_path).read_text())
        spec = tomllib.loads(Path(spec_path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read the sizing or the spec: {error}") from None
    found = [c for c in sizing.get("caps", {}).get("capacitors", []) if c.get("name") == "c_cds"]
    if len(found) != 1:
        raise StudyError(f"{sizing_path} holds {len(found)} entries named c_cds, not one")
    modulator = spec.get("modulator", {})
    values = {
        "c_cds": found[0].get("pf"),
        "c0": modulator.get("sensor_c0_pf"),
        "cp_mid": modulator.get("cp_mid_pf"),
        "full_scale": modulator.get("full_scale"),
    }
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise StudyError(f"{name} is {value!r}, not a positive number")
        if not math.isfinite(value):
            raise StudyError(f"{name} is not finite")
    return {
        "c_cds": values["c_cds"] * 1e-12,
        "c0": values["c0"] * 1e-12,
        "cp_mid": values["cp_mid"] * 1e-12,
        "full_scale": float(values["full_scale"]),
    }


def cell(mn1, mn2_fingers, dummy, pullup=(0.3, 0.4)):
    """A tswitch whose MN2 has mn2_fingers fingers of MN1's width, as one stack requires."""
    return (
        ".subckt tswitch DMID VCMR A AB VDD VSS\n"
        f"XMN1 DMID A T VSS sg13_hv_nmos w={mn1:g}u l=0.45u ng=1\n"
        f"XMN2 T A VCMR VSS sg13_hv_nmos w={round(mn1 * mn2_fingers, 3):g}u l=0.45u ng={mn2_fingers}\n"
        f"XMND DMID AB DMID VSS sg13_hv_nmos w={dummy:g}u l=0.45u ng=1\n"
        f"XMP3 T A VDD VDD sg13_hv_pmos w={pullup[0]:g}u l={pullup[1]:g}u ng=1\n"
        ".ends tswitch\n"
    )


SINGLE = (
    ".subckt tswitch DMID VCMR A AB VDD VSS\n"
    "XMN1 DMID A VCMR VSS sg13_hv_nmos w=0.6u l=0.45u ng=1\n"
    ".ends tswitch\n"
)


def dummy_width(mn1, ratio):
    """The dummy's width on the 5 nm grid, at least the kit's 0.3 um."""
    return max(0.3, round(round(mn1 * ratio / 0.005) * 0.005, 3))


def without_coupling(netlist, first, second):
    """The netlist less its capacitors between two nets; one at least must be there."""
    kept, dropped = [], 0
    pair = {first.lower(), second.lower()}
    for line in netlist.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and {words[1].lower(), words[2].lower()} == pair:
            dropped += 1
            continue
        kept.append(line)
    if not dropped:
        raise StudyError(f"the netlist has no capacitor between {first} and {second}")
    return "\n".join(kept)


def bench_body():
    """The bench's lines without its title, its end and the sizing's capacitors, which each run sets."""
    lines = BENCH.read_text().split("\n")[1:]
    sized = (".include ../build/noise/network.spice", ".param c0 =", ".param cp_mid =")
    return [line for line in lines if line.strip().lower() != ".end" and not line.startswith(sized)]


def check_log(text, name):
    """Fail on any ngspice error, aborted analysis or too small a time step."""
    for line in text.split("\n"):
        if re.match(r"\s*(Error|ERROR)\b", line) or "aborted" in line or "Timestep too small" in line:
            raise StudyError(f"{name}: ngspice: {line.strip()}")


def read_figures(text, names, name="run"):
    """The last value printed as 'figure = number' for each name; every one must be finite."""
    check_log(text, name)
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S*)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise StudyError(f"{name}: {match.group(1)} is {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"{name}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [key for key in names if key not in found]
    if missing:
        raise StudyError(f"{name}: no value for {', '.join(missing)}")
    return found


def read_waveform(path):
    """Rows of time and value from wrdata; an empty file or a garbled line fails."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        try:
            time, value = (float(item) for item in line.split())
        except ValueError:
            raise StudyError(f"{path}:{number}: garbled line {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise StudyError(f"{path}:{number}: a value is not finite")
        rows.append((time, value))
    if len(rows) < 2:
        raise StudyError(f"{path} holds no waveform")
    return rows


def settling_time(rows, target=TARGET):
    """The last time the error is above target; inf when it still is at the end."""
    outside = [time for time, value in rows if abs(value) > target]
    if not outside:
        return 0.0
    if outside[-1] >= rows[-1][0]:
        return math.inf
    return outside[-1]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise StudyError("no finite values to pick the worst of")
    return max(values, key=abs)


def highest_level(levels, values, limit, scale="log"):
    """The level at which the values, rising with it, cross the limit, interpolated.

    Values that cross more than once fail. A limit below or above the sweep is OutsideSweep.
    """
    if len(levels) != len(values) or len(levels) < 2:
        raise StudyError("levels and values differ in count or are too few")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise StudyError("levels must rise")
    passes = [value <= limit for value in values]
    first_miss = passes.index(False) if False in passes else len(passes)
    if any(passes[first_miss:]):
        raise StudyError("the values cross the limit more than once")
    if not passes[0]:
        raise OutsideSweep(f"below {levels[0]:.3f} V")
    if passes[-1]:
        raise OutsideSweep(f"above {levels[-1]:.3f} V")
    edge = first_miss
    low, high = values[edge - 1], values[edge]
    if not math.isfinite(high):
        return levels[edge - 1]
    if scale == "log":
        low, high, limit = (math.log(max(v, 1e-30)) for v in (low, high, limit))
    share = (limit - low) / (high - low) if high != low else 0.0
    return levels[edge - 1] + share * (levels[edge] - levels[edge - 1])


def level_text(levels, values, limit, scale):
    try:
        return f"{highest_level(levels, values, limit, scale):.3f} V"
    except OutsideSweep as outside:
        return str(outside)


def corner_lines(condition):
    process, temp, vdd = CONDITIONS[condition]
    return [f".lib cornerMOShv.lib mos_{process}", f".temp {temp}", f".param vdd={vdd}"]


def ngspice(folder, deck, name):
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {done.returncode}; see {folder / 'run.log'}")
    return done.stdout


def prepare(name, netlist):
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "tswitch.spice").write_text(netlist)
    return folder


def bench(name, condition, netlist, capacitors, **params):
    """Figures of the injection bench; the DMID charge and the pin charge must agree."""
    folder = prepare(name, netlist)
    values = {
        "c0": capacitors["c0"],
        "cp_mid": capacitors["cp_mid"],
        "c_cds": capacitors["c_cds"],
        **params,
    }
    lines = ["tswitch injection, study run", *corner_lines(condition), ".include tswitch.spice"]
    lines += bench_body()
    lines += [f".param {key}={value}" for key, value in values.items()] + [".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    figures = read_figures(ngspice(folder, "run.sp", name), FIGURES, name)
    if abs(figures["inj_fc"] - figures["inj_pin_fc"]) > 0.01 * abs(figures["inj_pin_fc"]) + 2e-3:
        raise StudyError(f"{name}: {figures['inj_fc']} fC through C_cds, {figures['inj_pin_fc']} fC from the pin")
    print(f"  {name}: {figures['inj_pct_fs']:+.4f} %FS", flush=True)
    return figures


def thresholds(name, condition, netlist, vcmr):
    folder = prepare(name, netlist)
    process, temp, vdd = CONDITIONS[condition]
    (folder / "corner.inc").write_text(
        f".lib cornerMOShv.lib mos_{process}\n.temp {temp}\n.param vdd={vdd} vcmr={vcmr}\n"
    )
    shutil.copy(STUDIES / "tswitch_vt.sp", folder)
    return read_figures(ngspice(folder, "tswitch_vt.sp", name), ["vt_mn1", "vt_dummy"], name)


def reset(name, condition, netlist, vcmr, step, c_dmid):
    """Settling time to 1 uV and the error at the end of phase A."""
    folder = prepare(name, netlist)
    process, temp, vdd = CONDITIONS[condition]
    (folder / "corner.inc").write_text(
        f".lib cornerMOShv.lib mos_{process}\n.temp {temp}\n"
        f".param vdd={vdd} vcmr={vcmr} step={step:.6g} c_dmid={c_dmid:.6g}\n"
    )
    shutil.copy(STUDIES / "tswitch_reset.sp", folder)
    text = ngspice(folder, "tswitch_reset.sp", name)
    results = read_figures(
        re.sub(r"(?m)^result (\w+) ", r"\1 = ", text), ["final_time", "error_final"], name
    )
    if results["final_time"] < PHASE_A * (1 - 1e-6):
        raise StudyError(f"{name}: the run ended at {results['final_time']} s")
    rows = read_waveform(folder / "reset.dat")
    return settling_time(rows), abs(results["error_final"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=ROOT / "build" / "sizing.json")
    parser.add_argument("--spec", default=ROOT / "specs" / "cdc.toml")
    parser.add_argument("--extracted", default=EXTRACTED,
                        help="today's extracted tswitch, as signoff sim signoff/cdc.toml tswitch_inj leaves it")
    options = parser.parse_args()

    capacitors = load_capacitors(options.sizing, options.spec)
    extracted = Path(options.extracted)
    if not extracted.exists():
        raise StudyError(f"{extracted} is missing: run signoff sim signoff/cdc.toml tswitch_inj first")
    c_dmid = 2 * capacitors["c0"] + capacitors["cp_mid"] + capacitors["c_cds"]
    today = TODAY.read_text()
    summary = []

    def report(line=""):
        print(line, flush=True)
        summary.append(line)

    RUNS.mkdir(parents=True, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    report(f"C0 {capacitors['c0'] * 1e12:g} pF, C_p,mid {capacitors['cp_mid'] * 1e12:g} pF, "
           f"C_cds {capacitors['c_cds'] * 1e12:g} pF, DMID in phase A {c_dmid * 1e12:g} pF")

    # Compare the turn-off charge with a hand calculation
    print("\nhand calculation runs", flush=True)
    vt = thresholds("vt-tt", "tt", today, 1.5)
    parts = {
        "tswitch": pool.submit(bench, "hand-tswitch", "tt", today, capacitors),
        "mn1": pool.submit(bench, "hand-mn1", "tt", today, capacitors, skew="1u"),
        "single": pool.submit(bench, "hand-single", "tt", SINGLE, capacitors, skew="1u"),
    }
    measured = {key: job.result()["inj_fc"] for key, job in parts.items()}
    measured["dummy"] = measured["tswitch"] - measured["mn1"]
    cox = EPSILON_OX / TOXO
    overlap = cox * LOV
    vdd, vcmr = 3.3, 1.5
    w1, wd = 0.6e-6, 0.3e-6
    channel = w1 * LENGTH * cox * (vdd - vcmr - vt["vt_mn1"])
    feedthrough = w1 * overlap * (vcmr + vt["vt_mn1"])
    dummy = wd * LENGTH * cox * (vdd - vcmr - vt["vt_dummy"]) + 2 * wd * overlap * vdd
    hand = {
        "half": -(channel / 2 + feedthrough),
        "whole": -(channel + feedthrough),
        "dummy": dummy,
    }
    report(f"\nhand calculation at tt, 3.3 V, VCMR 1.5 V: Cox {cox * 1e3:.3f} fF/um2, overlap "
           f"{overlap * 1e9:.3f} fF/um, VT {vt['vt_mn1']:.3f} V (MN1), {vt['vt_dummy']:.3f} V (MND)")
    report(f"  MN1 channel W L Cox (VGS - VT) {channel * 1e15:.3f} fC, overlap feedthrough "
           f"{feedthrough * 1e15:.3f} fC, dummy {dummy * 1e15:.3f} fC")
    report(f"{'part':34} {'hand fC':>8} {'bench fC':>9}")
    report(f"{'single switch, half the channel':34} {hand['half'] * 1e15:8.3f} {measured['single']:9.3f}")
    report(f"{'MN1 in the tswitch, half':34} {hand['half'] * 1e15:8.3f} {measured['mn1']:9.3f}")
    report(f"{'MN1 in the tswitch, whole channel':34} {hand['whole'] * 1e15:8.3f} {measured['mn1']:9.3f}")
    report(f"{'half-size dummy':34} {hand['dummy'] * 1e15:8.3f} {measured['dummy']:9.3f}")
    report(f"{'tswitch, half less the dummy':34} {(hand['half'] + hand['dummy']) * 1e15:8.3f} "
           f"{measured['tswitch']:9.3f}")
    report(f"{'tswitch, whole less the dummy':34} {(hand['whole'] + hand['dummy']) * 1e15:8.3f} "
           f"{measured['tswitch']:9.3f}")

    # Find the dummy ratio that cancels MN1 over the conditions
    print("\ndummy ratio runs", flush=True)
    points = [(c, v) for c in CONDITIONS for v in VCMR_LEVELS]
    alone = {p: pool.submit(bench, f"ratio-mn1-{p[0]}-{p[1]}", p[0], today, capacitors, skew="1u", vcmr=p[1])
             for p in points}
    wide = {p: pool.submit(bench, f"ratio-wide-{p[0]}-{p[1]}", p[0], cell(0.6, 1, 0.6), capacitors, vcmr=p[1])
            for p in points}
    report("\nMN1 0.6 um alone and the dummy's charge per um, by condition and VCMR")
    report(f"{'condition':12} {'VCMR':>5} {'MN1 fC':>8} {'dummy fC/um':>12} {'null ratio':>11}")
    mn1_charge, dummy_charge = {}, {}
    for p in points:
        mn1_charge[p] = alone[p].result()["inj_fc"]
        dummy_charge[p] = (wide[p].result()["inj_fc"] - mn1_charge[p]) / 0.6
        report(f"{p[0]:12} {p[1]:5.2f} {mn1_charge[p]:8.3f} {dummy_charge[p]:12.3f} "
               f"{-mn1_charge[p] / dummy_charge[p] / 0.6:11.3f}")
    spreads = {}
    for ratio in RATIOS:
        residuals = [mn1_charge[p] + ratio * 0.6 * dummy_charge[p] for p in points]
        spreads[ratio] = abs(worst(residuals))
    best_ratio = min(RATIOS, key=lambda ratio: (spreads[ratio], ratio))
    report(f"ratio with the least worst residual, linear in the dummy's width: {best_ratio:.2f} "
           f"({spreads[best_ratio]:.3f} fC at MN1 0.6 um)")

    # Size MN1 and MN2 for the reset and hold the injection
    print("\nwidth runs", flush=True)
    kick = {c: CONDITIONS[c][2] * capacitors["c0"] * (1 + capacitors["full_scale"]) / c_dmid
            for c in RESET_POINTS}
    jobs = {}
    for mn1 in WIDTHS:
        for fingers in FINGERS:
            netlist = cell(mn1, fingers, dummy_width(mn1, best_ratio))
            for c, level in RESET_POINTS.items():
                for sign in (1, -1):
                    jobs[(mn1, fingers, c, sign)] = pool.submit(
                        reset, f"width-{mn1}-{fingers}-{c}-{sign:+d}", c, netlist, level, sign * kick[c], c_dmid)
            for c in SIGNOFF_CORNERS:
                for level in VCMR_LEVELS:
                    jobs[(mn1, fingers, c, level)] = pool.submit(
                        bench, f"width-{mn1}-{fingers}-{c}-{level}", c, netlist, capacitors, vcmr=level)
    report(f"\nwidths with the dummy at {best_ratio:.2f} of MN1: settling of the sized load "
           f"({c_dmid * 1e12:g} pF, kick {kick['ss_m40_3v0']:.3f} V) to 1 uV, worse sign, and the "
           "worst injection at tt, ss_hot and ff_cold over VCMR 1.2, 1.5 and 1.75 V")
    report(f"{'MN1 um':>7} {'MN2':>10} {'MND um':>7} {'-40 C, 1.61 V':>14} {'85 C, 1.43 V':>13} {'worst %FS':>10}")
    chosen = None
    for mn1 in WIDTHS:
        for fingers in FINGERS:
            times = {c: max(jobs[(mn1, fingers, c, sign)].result()[0] for sign in (1, -1)) for c in RESET_POINTS}
            injection = worst(jobs[(mn1, fingers, c, level)].result()["inj_pct_fs"]
                              for c in SIGNOFF_CORNERS for level in VCMR_LEVELS)
            settled = all(time <= PHASE_A / 2 for time in times.values())
            if settled and abs(injection) <= SHARE_PCT_FS and chosen is None:
                chosen = (mn1, fingers)
            report(f"{mn1:7.2f} {f'{fingers} x {mn1:g}':>10} {dummy_width(mn1, best_ratio):7.3f} "
                   f"{times['ss_m40_3v0'] * 1e6:11.2f} us {times['ss_hot'] * 1e6:10.2f} us {injection:+10.4f}")
    if chosen is None:
        raise StudyError("no width settles in half of phase A at both points")
    widest = max(WIDTHS)
    report(f"least MN1, then least MN2, that settles within {PHASE_A / 2 * 1e6:.2f} us at both points: "
           f"MN1 {chosen[0]} um, MN2 {chosen[1]} x {chosen[0]} um, MND {dummy_width(chosen[0], best_ratio)} um"
           + (" (the widest tried)" if chosen[0] == widest else ""))
    recommended = cell(chosen[0], chosen[1], dummy_width(chosen[0], best_ratio))

    # Run every condition on the schematic and the extracted cells
    print("\ncondition runs", flush=True)
    cells = {
        "today, schematic": today,
        "recommended, schematic": recommended,
        "today, extracted": extracted.read_text(),
        "today, extracted less DMID-T": without_coupling(extracted.read_text(), "DMID", "t"),
    }
    if RECOMMENDED_EXTRACTED.exists():
        text = RECOMMENDED_EXTRACTED.read_text()
        cells["recommended, extracted"] = text
        cells["recommended, extracted less DMID-T"] = without_coupling(text, "DMID", "t")
    jobs = {}
    for index, (label, netlist) in enumerate(cells.items()):
        for p in points:
            jobs[(label, p)] = pool.submit(bench, f"cell{index}-{p[0]}-{p[1]}", p[0], netlist, capacitors, vcmr=p[1])
    report("\ninjection in %FS by condition (rows) and VCMR 1.2, 1.5, 1.75 V (columns)")
    for label in cells:
        report(f"{label}")
        for c in CONDITIONS:
            values = [jobs[(label, (c, v))].result()["inj_pct_fs"] for v in VCMR_LEVELS]
            report(f"  {c:12}" + "".join(f"{value:+9.4f}" for value in values))
        values = [jobs[(label, p)].result()["inj_pct_fs"] for p in points]
        report(f"  worst {worst(values):+.4f} %FS, {sum(abs(v) > SHARE_PCT_FS for v in values)} "
               f"of {len(values)} outside +-{SHARE_PCT_FS}")

    # Vary the edge, the skew and C_cds
    print("\nedge runs", flush=True)
    variants = {"today": today, "recommended": recommended}
    jobs = {}
    for label, netlist in variants.items():
        for c in SIGNOFF_CORNERS:
            for edge in EDGES:
                jobs[(label, c, edge)] = pool.submit(bench, f"edge-{label}-{c}-{edge}", c, netlist, capacitors, edge=edge)
        for skew in SKEWS:
            jobs[(label, "skew", skew)] = pool.submit(bench, f"skew-{label}-{skew}", "tt", netlist, capacitors, skew=skew)
    report("\ninjection in %FS against the fall and rise time of A and AB, VCMR 1.5 V")
    report(f"{'cell':12} {'corner':8}" + "".join(f"{edge:>9}" for edge in EDGES))
    for label in variants:
        for c in SIGNOFF_CORNERS:
            report(f"{label:12} {c:8}" + "".join(f"{jobs[(label, c, e)].result()['inj_pct_fs']:+9.4f}" for e in EDGES))
    report("\ninjection in %FS at tt against the delay of AB after A")
    report(f"{'cell':12}" + "".join(f"{skew:>9}" for skew in SKEWS))
    for label in variants:
        report(f"{label:12}" + "".join(f"{jobs[(label, 'skew', s)].result()['inj_pct_fs']:+9.4f}" for s in SKEWS))
    report("\ninjection of today's cell at tt against C_cds")
    for c_cds in (0.5 * capacitors["c_cds"], capacitors["c_cds"], 1.5 * capacitors["c_cds"]):
        figures = bench(f"ccds-{c_cds * 1e12:.3g}", "tt", today, {**capacitors, "c_cds": c_cds})
        report(f"  C_cds {c_cds * 1e12:5.2f} pF: {figures['inj_fc']:+.4f} fC, {figures['inj_pct_fs']:+.4f} %FS")

    # Find the highest VCMR that still resets
    print("\nreset runs", flush=True)
    loads = {
        "review, 5 pF, +-1.65 V": (REVIEW_LOAD[0], {c: REVIEW_LOAD[1] for c in RESET_POINTS}),
        f"sized, {c_dmid * 1e12:g} pF, kick": (c_dmid, kick),
    }
    jobs = {}
    for label, netlist in variants.items():
        for load, (capacitance, steps) in loads.items():
            for c in RESET_POINTS:
                for level in RESET_SWEEP:
                    for sign in (1, -1):
                        jobs[(label, load, c, level, sign)] = pool.submit(
                            reset, f"reset-{label}-{capacitance * 1e12:g}p-{c}-{level}-{sign:+d}",
                            c, netlist, level, sign * steps[c], capacitance)
    report("\nhighest VCMR at ss, 3.0 V whose reset reaches 1 uV, both step signs")
    report(f"{'cell':12} {'load':26} {'condition':11} {'in 3.5 us':>12} {'in 1.75 us':>12}")
    for label in variants:
        for load in loads:
            for c in RESET_POINTS:
                errors = [max(jobs[(label, load, c, level, sign)].result()[1] for sign in (1, -1))
                          for level in RESET_SWEEP]
                times = [max(jobs[(label, load, c, level, sign)].result()[0] for sign in (1, -1))
                         for level in RESET_SWEEP]
                full = level_text(RESET_SWEEP, errors, TARGET, "log")
                half = level_text(RESET_SWEEP, times, PHASE_A / 2, "linear")
                report(f"{label:12} {load:26} {c:11} {full:>12} {half:>12}")
    pool.shutdown()
    (RUNS / "summary.txt").write_text("\n".join(summary) + "\n")
    print(f"\nsummary in {RUNS / 'summary.txt'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"issue10_tswitch: {error}", file=sys.stderr)
        sys.exit(1)
