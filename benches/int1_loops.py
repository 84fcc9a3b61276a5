#!/usr/bin/env python3
# ota1 in int1's phase-A and phase-B networks

import argparse
import cmath
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "cdc.toml"
SIZING = ROOT / "build" / "sizing.json"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SWITCHES = [ROOT / "netlists" / f"{cell}.spice" for cell in ("s_fb", "s_int", "s_rst1", "tgate", "tswitch")]

AC_SWEEP = "dec 50 10 1e9"
NOISE_TOP_HZ = 1e9
DENSITY_HZ = 1e6
LOWEST_LOOP_GAIN = 10.0
START_PHASE_DEG = 10.0

# P floats in phase A and DMID in phase B. Each gets a 1 Tohm path to its reference,
# so that the operating point is defined, and the path is open at every frequency swept.
FLOAT_OHM = "1T"

# In phase B the summing node has only capacitors to the output. The 1 GH choke closes the
# loop at DC and is open from about 10 Hz up, as in the ota_gain bench.
CHOKE = "1G"

# The loop is broken between S and INN. Vprobe carries the voltage injection, Iinj the
# current injection, and both are zero at DC.
PROBE = ["Vprobe inn s dc 0 ac 1", "Iinj 0 s dc 0 ac 0"]

ITERATIONS = "option itl1=100 itl2=50 itl4=10"
POINTS = 1_000_000


class BenchError(Exception):
    pass


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{what} is {value!r}, not a positive number")
    return float(value)


def read_inputs(spec_path, sizing_path):
    """Capacitors of the sizing and the modulator and ota1 sections of the spec."""
    try:
        spec = tomllib.loads(Path(spec_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the spec {spec_path}: {error}")
    try:
        sizing = json.loads(Path(sizing_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"cannot read the sizing {sizing_path}: {error}; run make size")

    try:
        capacitors = {c["name"]: c["pf"] for c in sizing["caps"]["capacitors"]}
    except (KeyError, TypeError) as error:
        raise BenchError(f"{sizing_path} holds no capacitor list ({error}); run make size")
    values = {}
    for name in ("c_cds", "c_int1", "c_s2"):
        if name not in capacitors:
            raise BenchError(f"{sizing_path} has no {name}")
        values[name] = positive(capacitors[name], f"{name} in {sizing_path}")

    for section, keys in (
        ("modulator", ("sensor_c0_pf", "cp_mid_pf", "osr", "full_scale", "dr_target_db", "fs_ksps")),
        ("ota1", ("ibn_ua", "ibp_ua", "vcm")),
    ):
        table = spec.get(section)
        if not isinstance(table, dict):
            raise BenchError(f"{spec_path} has no [{section}] section")
        for key in keys:
            if key not in table:
                raise BenchError(f"{spec_path} has no {section}.{key}")
            values[key] = positive(table[key], f"{section}.{key} in {spec_path}")
    return values


def ota_devices(netlist_text):
    """Instance, model and drain, gate and source of every kit MOS inside the ota1 subcircuit."""
    devices = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "ota1"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            models = [w.lower() for w in words[1:] if w.lower() in ("sg13_hv_nmos", "sg13_hv_pmos")]
            if models:
                devices.append((head, models[0], " ".join(words[1:4])))
    if not devices:
        raise BenchError("the netlist holds no ota1 subcircuit with kit transistors")
    return devices


def has_subcircuit(netlist_text, name):
    """Whether a netlist defines a subcircuit of that name."""
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return True
    return False


def noise_vector(instance, model):
    return f"onoise_n.xdut.{instance}.n{model}"


def feed(v, bias):
    """ota1's bias currents: ideal sources at the spec's values, or the bias cell with its other
    outputs held near their loads' levels."""
    if not bias:
        return [f"Ibn vdd ibn {v['ibn_ua']}u", f"Ibp ibp 0 {v['ibp_ua']}u"]
    return [
        "Xbias ibn ibp ibn2 ibp2 ivr ivx vdd 0 bias",
        "Vibn2 ibn2 0 0.8",
        "Vibp2 vdd ibp2 1",
        "Vivr ivr vcmx 0",
        "Vivx ivx vcmx 0",
    ]


def network(phase, v, bias=False):
    """The int1 network around ota1 in one phase, with the probe at INN."""
    on, off = "vdd 0", "0 vdd"
    a = phase == "a"

    # VCMR stands at VCMX's level until the vcm cell sets it
    sensor = 2 * v["sensor_c0_pf"]
    lines = [
        "* feed supply, bias and references",
        "Vdd vdd 0 {vdd}",
        *feed(v, bias),
        f"Vcmx vcmx 0 dc {v['vcm']} ac 0",
        f"Vcmr vcmr 0 {v['vcm']}",
        "",
        "* break the loop at INN",
        "Xdut vcmx inn out ibn ibp vdd 0 ota1",
        *PROBE,
        "",
        "* summing node, integrating capacitor and their switches",
        f"Xsfb out s {on if a else off} vdd 0 s_fb",
        f"Ccds dmid s {v['c_cds']}p",
        f"Cint1 s p {v['c_int1']}p",
        f"Xsint out p {off if a else on} vdd 0 s_int",
        f"Xsrst1 p s {off} vdd 0 s_rst1",
        "",
        "* middle electrode with the sensor at rest",
        f"Xtsw dmid vcmr {on if a else off} vdd 0 tswitch",
        f"Csensor dmid 0 {sensor}p",
        f"Cpmid dmid 0 {v['cp_mid_pf']}p",
        "",
        "* int2's sampling capacitor",
        f"Xs2out out s2l {off if a else on} vdd 0 tgate",
        f"Xs2ref vcmx s2l {on if a else off} vdd 0 tgate",
        f"Cs2 s2l s2r {v['c_s2']}p",
        f"Xs2right vcmx s2r {off if a else on} vdd 0 tgate",
        f"Xs2sum vcmx s2r {on if a else off} vdd 0 tgate",
    ]
    if a:
        lines += ["", "* hold the floating plate of C_int1", f"Rfloat p vcmx {FLOAT_OHM}"]
    else:
        lines += [
            "",
            "* hold the floating middle electrode, close the loop at DC",
            f"Rfloat dmid vcmr {FLOAT_OHM}",
            f"Lchoke out s {CHOKE}",
        ]
    return lines


def injections(prefix):
    """Control lines of the two AC runs: a voltage in series with INN, then a current into S."""
    return [
        "* inject a voltage in series with INN, then a current into S",
        f"ac {AC_SWEEP}",
        f"wrdata {prefix}voltage.txt v(s) v(inn)",
        "alter @vprobe[acmag] = 0",
        "alter @iinj[acmag] = 1",
        f"ac {AC_SWEEP}",
        f"wrdata {prefix}current.txt i(vprobe)",
    ]


def loop_figures(folder, prefix):
    """Loop gain and its least margin from the files that `injections` wrote."""
    frequency, voltage = read_columns(folder / f"{prefix}voltage.txt", ["v(s)", "v(inn)"], True)
    frequency_i, current = read_columns(folder / f"{prefix}current.txt", ["i(vprobe)"], True)
    if frequency_i != frequency:
        raise BenchError(f"{prefix}: the two AC runs have different frequencies")
    gains = loop_gain(voltage["v(s)"], voltage["v(inn)"], current["i(vprobe)"])
    return frequency, gains, margin(frequency, gains)


def control(lines):
    """A .control block with one thread, the iteration and point limits and wrdata headers."""
    return [
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        ITERATIONS,
        f"stop after {POINTS + 1}",
        *lines,
        ".endc",
    ]


def network_deck(phase, v, header, netlist, devices, bias=False):
    """Deck of one phase: two AC runs for the loop gain, then .noise of the sampled node."""
    output = "v(s,dmid)" if phase == "a" else "v(s)"

    # Correlated double sampling takes out what lies well below the clock, so the noise
    # is integrated from half the clock up.
    low = v["fs_ksps"] * 1e3 / 2
    vectors = " ".join(noise_vector(i, m) for i, m, _ in devices)
    title = f"ota1 in int1's phase-{phase.upper()} network"
    body = [
        title,
        f".include {header}",
        f".include {netlist}",
        *(f".include {path}" for path in SWITCHES),
        "",
        *network(phase, v, bias),
        "",
        *control(
            [
                "op",
                "print v(out) v(s) v(dmid)",
                "",
                *injections(f"phase_{phase}_"),
                "",
                "* integrate the noise that the phase leaves on the sampled node",
                f"noise {output} vcmx dec 50 {low:g} {NOISE_TOP_HZ:g} 1",
                "setplot previous",
                f"wrdata phase_{phase}_noise.txt onoise_spectrum {vectors}",
            ]
        ),
        ".end",
    ]
    return "\n".join(body) + "\n"


def density_deck(v, header, netlist, devices, bias=False):
    """ota1 alone in unity gain, for its input-referred noise density."""
    vectors = " ".join(noise_vector(i, m) for i, m, _ in devices)
    body = [
        "ota1 input-referred noise",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vdd vdd 0 {vdd}",
        *feed(v, bias),
        *([f"Vcmx vcmx 0 {v['vcm']}"] if bias else []),
        f"Vinp inp 0 dc {v['vcm']} ac 1",
        "Vfeedback out inn 0",
        "Xdut inp inn out ibn ibp vdd 0 ota1",
        "",
        *control(
            [
                "op",
                "noise v(out) vinp dec 10 1e3 1e8 1",
                "setplot previous",
                f"wrdata density.txt inoise_spectrum onoise_spectrum {vectors}",
            ]
        ),
        ".end",
    ]
    return "\n".join(body) + "\n"


def is_error(line):
    lower = line.strip().lower()
    return (
        lower.startswith("error")
        or lower.startswith("fatal")
        or "simulation(s) aborted" in lower
        or "timestep too small" in lower
        or "could not find a valid modelname" in lower
        or "simulation interrupted" in lower
        or "condition met: stop" in lower
        or "is not available or has zero length" in lower
    )


def run(folder, name, deck, outputs):
    """Run one deck in `folder` and fail on any ngspice error or a missing output."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    path.write_text(deck)

    # signoff names its own start-up file for ngspice; outside it, take the kit's
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit.is_file():
            raise BenchError(f"{kit} is missing")
        shutil.copy(kit, folder / ".spiceinit")
    with open(log, "w") as out:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=out,
            stderr=subprocess.STDOUT,
            env={**os.environ, "OMP_NUM_THREADS": "1", "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"},
        )
    text = log.read_text(errors="replace")
    for line in re.split(r"[\r\n]", text):
        if is_error(line):
            raise BenchError(f"{name}: ngspice reported '{line.strip()}' (log {log})")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (log {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: ngspice wrote no {output} (log {log})")


def read_columns(path, names, complex_values):
    """Columns of a wrdata file by vector name, after the frequency."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not lines:
        raise BenchError(f"{path} is empty")
    # wrdata names a complex vector twice, over its real and its imaginary column
    width = 2 if complex_values else 1
    header = [word.lower() for word in lines[0].split()]
    expected = ["frequency"] + [name.lower() for name in names for _ in range(width)]
    if header != expected:
        raise BenchError(f"{path} holds columns {' '.join(header)}, not {' '.join(expected)}")
    frequency = []
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 1 + width * len(names):
            raise BenchError(f"{path} line {number} has {len(words)} fields, not {1 + width * len(names)}")
        try:
            numbers = [float(w) for w in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numbers: '{line.strip()}'")
        if not all(math.isfinite(x) for x in numbers):
            raise BenchError(f"{path} line {number} holds a value that is not finite")
        if frequency and numbers[0] <= frequency[-1]:
            raise BenchError(f"{path} line {number}: the frequency does not rise")
        frequency.append(numbers[0])
        for index, name in enumerate(names):
            start = 1 + width * index
            value = complex(numbers[start], numbers[start + 1]) if complex_values else numbers[start]
            columns[name].append(value)
    if len(frequency) < 2:
        raise BenchError(f"{path} holds {len(frequency)} frequency points")
    return frequency, columns


def loop_gain(returned, injected, probe_current):
    """Loop gain by Middlebrook's double injection, from the voltage run and the current run.

    returned and injected are v(S) and v(INN) with the voltage in series; probe_current is
    the probe's current with the current injected into S. Both partial gains are taken so
    that a loop of negative feedback has a positive gain at DC.
    """
    gains = []
    for x, y, current in zip(returned, injected, probe_current):
        if y == 0 or current == 0:
            raise BenchError("a probe reads zero, so the loop gain is undefined")
        voltage_gain = -x / y
        current_gain = -1 / current - 1
        denominator = voltage_gain + current_gain + 2
        if denominator == 0:
            raise BenchError("the two injections cancel, so the loop gain is undefined")
        gains.append((voltage_gain * current_gain - 1) / denominator)
    return gains


def margin(frequency, gains):
    """Least phase margin over every unity crossing of the loop gain, and its frequency."""
    if len(frequency) != len(gains) or len(gains) < 2:
        raise BenchError("the loop gain needs at least two points, one for each frequency")
    if abs(gains[0]) < LOWEST_LOOP_GAIN:
        raise BenchError(
            f"the loop gain is {abs(gains[0]):.3g} at {frequency[0]:g} Hz, below {LOWEST_LOOP_GAIN:g}, "
            "so the loop is not closed where the sweep starts"
        )
    phase = [math.degrees(cmath.phase(gains[0]))]
    if abs(phase[0]) > START_PHASE_DEG:
        raise BenchError(
            f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:g} Hz, so the loop is "
            "not one of negative feedback where the sweep starts"
        )
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phase[-1]
        phase.append(phase[-1] + (step + 180) % 360 - 180)

    crossings = []
    for i in range(len(gains) - 1):
        a, b = abs(gains[i]), abs(gains[i + 1])
        if (a - 1) * (b - 1) <= 0 and a != b:
            share = math.log(a) / (math.log(a) - math.log(b))
            f = math.exp(math.log(frequency[i]) + share * (math.log(frequency[i + 1]) - math.log(frequency[i])))
            crossings.append((180 + phase[i] + share * (phase[i + 1] - phase[i]), f))
    if not crossings:
        raise BenchError(f"the loop gain does not cross unity below {frequency[-1]:g} Hz")
    return min(crossings)


def integrate(frequency, density):
    """Mean square of a noise density in V/sqrt(Hz), by the trapezoid rule."""
    total = 0.0
    for i in range(len(frequency) - 1):
        total += 0.5 * (density[i] ** 2 + density[i + 1] ** 2) * (frequency[i + 1] - frequency[i])
    return total


def at_frequency(frequency, values, target):
    """A value at `target`, interpolated in log f, which must lie inside the sweep."""
    for i in range(len(frequency) - 1):
        if frequency[i] <= target <= frequency[i + 1]:
            share = math.log(target / frequency[i]) / math.log(frequency[i + 1] / frequency[i])
            return values[i] + share * (values[i + 1] - values[i])
    raise BenchError(f"{target:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")


def referral(v, vdd):
    """x per volt at S: (sum C + C_p,mid) / ((VDD/2) sum C)."""
    sum_c = 2 * v["sensor_c0_pf"]
    return (sum_c + v["cp_mid_pf"]) / (vdd / 2 * sum_c)


def noise_budget(v):
    """In-band noise of the DR target: full-scale sine power over 10^(DR/10)."""
    return v["full_scale"] ** 2 / 2 / 10 ** (v["dr_target_db"] / 10)


def share(v, vdd, sampled_a, sampled_b):
    """ota1's in-band noise in x^2 and its share of the budget in percent."""
    in_band = referral(v, vdd) ** 2 * (sampled_a + sampled_b) / v["osr"]
    return in_band, 100 * in_band / noise_budget(v)


def phase_figures(folder, phase, v, header, netlist, devices, bias=False):
    """Margin, its frequency, and the mean square of all noise and of ota1's on the sampled node."""
    files = [f"phase_{phase}_{kind}.txt" for kind in ("voltage", "current", "noise")]
    run(folder, f"phase_{phase}", network_deck(phase, v, header, netlist, devices, bias), files)
    _, _, (pm, fu) = loop_figures(folder, f"phase_{phase}_")

    names = [noise_vector(i, m) for i, m, _ in devices]
    frequency_n, noise = read_columns(folder / files[2], ["onoise_spectrum", *names], False)
    total = integrate(frequency_n, noise["onoise_spectrum"])
    parts = [integrate(frequency_n, noise[name]) for name in names]
    return pm, fu, total, parts


def largest(devices, parts, total, count=8):
    """Log what adds most to a mean square, by device, with an extracted device's fingers
    gathered by their gate and their two diffusions."""
    groups = {}
    for (instance, _, nets), part in zip(devices, parts):
        drain, gate, source = nets.split()
        key = f"gate {gate}, {' and '.join(sorted((drain, source)))}"
        names, sum_ = groups.get(key, ([], 0.0))
        groups[key] = (names + [instance], sum_ + part)
    for key, (names, part) in sorted(groups.items(), key=lambda item: -item[1][1])[:count]:
        print(f"int1 loops:   {100 * part / total:5.1f} % {key} ({' '.join(names)})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="ota1's loop margin and sampled noise in int1's networks")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--bias", action="store_true", help="feed ota1 from the bias cell in the netlist")
    args = parser.parse_args(argv)

    try:
        for option in ("header", "netlist", "dir", "vdd"):
            if getattr(args, option) in (None, ""):
                raise BenchError(f"no --{option}, and signoff set none")
        vdd = positive(float(args.vdd), "the supply")
        header = Path(args.header).resolve()
        netlist = Path(args.netlist).resolve()
        for path in (header, netlist, *SWITCHES):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        folder = Path(args.dir)
        folder.mkdir(parents=True, exist_ok=True)
        v = read_inputs(args.spec, args.sizing)
        devices = ota_devices(netlist.read_text())
        if args.bias and not has_subcircuit(netlist.read_text(), "bias"):
            raise BenchError(f"{netlist} holds no bias subcircuit to feed ota1 from")
        print(
            f"int1 loops: C_cds {v['c_cds']:g} pF, C_int1 {v['c_int1']:g} pF, C_s2 {v['c_s2']:g} pF, "
            f"{len(devices)} ota1 devices, VDD {vdd:g} V, bias from {'the bias cell' if args.bias else 'ideal sources'}",
            flush=True,
        )

        # input-referred density of ota1 alone
        run(folder, "density", density_deck(v, header, netlist, devices, args.bias), ["density.txt"])
        frequency, density = read_columns(
            folder / "density.txt", ["inoise_spectrum", "onoise_spectrum", *(noise_vector(i, m) for i, m, _ in devices)], False
        )
        vn = at_frequency(frequency, density["inoise_spectrum"], DENSITY_HZ)
        print(f"int1 loops: ota1 alone, {vn * 1e9:.2f} nV/sqrt(Hz) at {DENSITY_HZ:g} Hz", flush=True)
        gain = at_frequency(frequency, density["onoise_spectrum"], DENSITY_HZ) / vn
        parts = [(at_frequency(frequency, density[noise_vector(i, m)], DENSITY_HZ) / gain) ** 2 for i, m, _ in devices]
        largest(devices, parts, vn**2)

        figures = {"vn_nv": vn * 1e9}
        sampled = {}
        for phase in ("a", "b"):
            pm, fu, total, parts = phase_figures(folder, phase, v, header, netlist, devices, args.bias)
            ota = sum(parts)
            sampled[phase] = ota
            print(
                f"int1 loops: phase {phase.upper()}, margin {pm:.1f} deg at {fu / 1e6:.3f} MHz, "
                f"noise {math.sqrt(total) * 1e6:.1f} uV rms of which ota1 {math.sqrt(ota) * 1e6:.1f} uV",
                flush=True,
            )
            largest(devices, parts, total)
            figures[f"pm_{phase}_deg"] = pm
            figures[f"fu_{phase}_hz"] = fu
            figures[f"e_{phase}_uv"] = math.sqrt(ota) * 1e6
            figures[f"all_{phase}_uv"] = math.sqrt(total) * 1e6

        in_band, percent = share(v, vdd, sampled["a"], sampled["b"])
        figures["ota1_inband_x2"] = in_band
        figures["ota1_share_pct"] = percent
    except BenchError as error:
        print(f"int1 loops: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
