# Behavioural second-order loop

import argparse
import json
import math
import numbers
import sys
from dataclasses import dataclass

import numpy as np

FULL_SCALE = 0.5
FS_HZ = 128e3
TONE_HZ = 62.5
SEED = 1
SWING_POINTS = 1001


class LoopError(ValueError):
    """A coefficient, limit or input that the loop refuses."""


@dataclass
class Run:
    bits: np.ndarray
    u1: np.ndarray
    u2: np.ndarray
    clipped1: int
    clipped2: int

    @property
    def u1_max(self):
        return float(np.max(np.abs(self.u1)))

    @property
    def u2_max(self):
        return float(np.max(np.abs(self.u2)))


def _positive(name, value):
    if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
        raise LoopError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _limit(name, value):
    return math.inf if value is None else _positive(name, value)


def _rms(name, value):
    if not (isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value) and value >= 0):
        raise LoopError(f"{name} must be a finite rms of at least 0, not {value!r}")
    return float(value)


def checked_inputs(inputs):
    """The inputs as floats, refused when empty, not finite or beyond full scale."""
    values = np.asarray(inputs, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise LoopError("the input must be a non-empty sequence of x values, one a cycle")
    if not np.all(np.isfinite(values)):
        raise LoopError(f"input at cycle {int(np.argmin(np.isfinite(values)))} is not finite")
    beyond = np.abs(values) > FULL_SCALE
    if np.any(beyond):
        cycle = int(np.argmax(beyond))
        raise LoopError(f"input {values[cycle]!r} at cycle {cycle} lies beyond the full scale of +-{FULL_SCALE}")
    return values


def simulate(inputs, a1, c2, d2=None, limit1=None, limit2=None, noise1=0.0, noise2=0.0, seed=SEED):
    """Run the loop over one x a cycle from zero states and y = +1.

    noise1 is the rms of white noise added to x at int1's input and noise2 that added to u1
    at int2's input, both per cycle. A limit of None leaves that integrator unclipped.
    """
    a1 = _positive("a1", a1)
    c2 = _positive("c2", c2)
    d2 = a1 * c2 if d2 is None else _positive("d2", d2)
    limit1 = _limit("limit1", limit1)
    limit2 = _limit("limit2", limit2)
    noise1 = _rms("noise1", noise1)
    noise2 = _rms("noise2", noise2)
    values = checked_inputs(inputs)
    cycles = values.size

    # draw both noise records from one generator, int1's first
    if noise1 or noise2:
        generator = np.random.default_rng(seed)
        error1 = (generator.standard_normal(cycles) * noise1).tolist()
        error2 = (generator.standard_normal(cycles) * noise2).tolist()
    else:
        error1 = error2 = [0.0] * cycles

    # The update below is copied by skold's sizing, so keep each expression and its order.
    # Adding a zero noise term leaves every value bit for bit as without it.
    bits = np.empty(cycles, dtype=np.int8)
    states1 = np.empty(cycles)
    states2 = np.empty(cycles)
    u1 = u2 = 0.0
    y = 1.0
    clipped1 = clipped2 = 0
    for n, x in enumerate(values.tolist()):
        u1 = u1 + a1 * (x - y + error1[n])
        if u1 > limit1:
            u1 = limit1
            clipped1 += 1
        elif u1 < -limit1:
            u1 = -limit1
            clipped1 += 1

        u2 = u2 + c2 * (u1 + error2[n]) - d2 * y
        if u2 > limit2:
            u2 = limit2
            clipped2 += 1
        elif u2 < -limit2:
            u2 = -limit2
            clipped2 += 1

        y = 1.0 if u2 >= 0.0 else -1.0
        bits[n] = y
        states1[n] = u1
        states2[n] = u2
    return Run(bits, states1, states2, clipped1, clipped2)


def dc(x, cycles):
    if cycles < 1:
        raise LoopError(f"cycles must be at least 1, not {cycles}")
    return np.full(cycles, float(x))


def tone_bin(cycles, frequency_hz=TONE_HZ, fs_hz=FS_HZ):
    """The FFT bin nearest the frequency, so that the tone is a whole number of periods."""
    return max(1, round(frequency_hz * cycles / fs_hz))


def sine(level_dbfs, cycles, frequency_hz=TONE_HZ, fs_hz=FS_HZ, phase=0.0):
    """A coherent sine of the level in dBFS on the bin nearest the frequency, and that bin.

    The phase is in radians. Of 8 phases over half a period, zero phase gave the ideal loop's
    most in-band noise at -60 dBFS over 2^17 cycles (python -m skold_post.reference).
    """
    if cycles < 1:
        raise LoopError(f"cycles must be at least 1, not {cycles}")
    k = tone_bin(cycles, frequency_hz, fs_hz)
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * k * np.arange(cycles) / cycles + phase), k


def swing_by_input(a1, c2, d2, xs, cycles):
    """Largest |u1| and |u2| of an unclipped run at each DC input, from zero states."""
    return [(float(x), *maxima(simulate(dc(x, cycles), a1, c2, d2))) for x in xs]


def maxima(run):
    return run.u1_max, run.u2_max


def swing(a1, c2, d2, xs, cycles):
    """Largest |u1| and |u2| over unclipped runs at the DC inputs xs, each from zero states."""
    rows = swing_by_input(a1, c2, d2, xs, cycles)
    if not rows:
        raise LoopError("swing needs at least one input")
    return max(row[1] for row in rows), max(row[2] for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skold_post.dsm", description="second-order loop in normalised states")
    commands = parser.add_subparsers(dest="command", required=True)

    swing_parser = commands.add_parser("swing", help="largest |u1| and |u2| over DC inputs, as JSON")
    run_parser = commands.add_parser("run", help="one record, its bits one a line into --out and a summary as JSON")
    for sub in (swing_parser, run_parser):
        sub.add_argument("--a1", type=float, required=True)
        sub.add_argument("--c2", type=float, required=True)
        sub.add_argument("--d2", type=float, help="a1 c2 unless given")
        sub.add_argument("--cycles", type=int, required=True)
    swing_parser.add_argument("--inputs", type=float, nargs="+", help=f"DC inputs, default {SWING_POINTS} from -{FULL_SCALE} to +{FULL_SCALE}")
    level = run_parser.add_mutually_exclusive_group(required=True)
    level.add_argument("--dc", type=float, help="DC input x")
    level.add_argument("--tone-dbfs", type=float, help="coherent sine of this level in dBFS")
    run_parser.add_argument("--frequency", type=float, default=TONE_HZ, help="Hz, moved to the nearest bin")
    run_parser.add_argument("--limit1", type=float)
    run_parser.add_argument("--limit2", type=float)
    run_parser.add_argument("--noise1", type=float, default=0.0, help="rms in x at int1's input")
    run_parser.add_argument("--noise2", type=float, default=0.0, help="rms in u1 at int2's input")
    run_parser.add_argument("--seed", type=int, default=SEED)
    run_parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "swing":
            xs = arguments.inputs or np.linspace(-FULL_SCALE, FULL_SCALE, SWING_POINTS).tolist()
            rows = []
            for x in xs:
                _, u1_max, u2_max = swing_by_input(arguments.a1, arguments.c2, arguments.d2, [x], arguments.cycles)[0]
                print(f"x {x:+.4f}: |u1| {u1_max:.6f}, |u2| {u2_max:.6f}", file=sys.stderr, flush=True)
                rows.append({"x": x, "u1_max": u1_max, "u2_max": u2_max})
            d2 = arguments.a1 * arguments.c2 if arguments.d2 is None else arguments.d2
            result = {
                "a1": arguments.a1,
                "c2": arguments.c2,
                "d2": d2,
                "cycles": arguments.cycles,
                "u1_max": max(row["u1_max"] for row in rows),
                "u2_max": max(row["u2_max"] for row in rows),
                "inputs": rows,
            }
        else:
            if arguments.dc is not None:
                inputs, k = dc(arguments.dc, arguments.cycles), None
            else:
                inputs, k = sine(arguments.tone_dbfs, arguments.cycles, arguments.frequency)
            print(f"running {arguments.cycles} cycles", file=sys.stderr, flush=True)
            run = simulate(inputs, arguments.a1, arguments.c2, arguments.d2, arguments.limit1, arguments.limit2,
                           arguments.noise1, arguments.noise2, arguments.seed)
            with open(arguments.out, "w") as out:
                out.write("\n".join("+1" if bit > 0 else "-1" for bit in run.bits) + "\n")
            result = {
                "cycles": arguments.cycles,
                "tone_bin": k,
                "mean_y": float(np.mean(run.bits)),
                "u1_max": run.u1_max,
                "u2_max": run.u2_max,
                "clipped1": run.clipped1,
                "clipped2": run.clipped2,
                "out": arguments.out,
            }
    except (LoopError, OSError) as error:
        print(f"dsm: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
