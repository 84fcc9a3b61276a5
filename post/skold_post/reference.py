# Ideal loop against pydsm and the textbook

import argparse
import json
import math
import sys

import numpy as np
from pydsm.delsig import simulateDSM

from . import dsm, spectrum

# (1 - z^-1)^2 as zeros, poles and gain
NTF = (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1.0)
LEVELS_DBFS = (-60.0, -6.0)

# Without clipping the bits do not depend on a1 and c2 as long as d2 = a1 c2.
A1 = 0.5
C2 = 0.5

# The loop is odd, so phases over half a period cover the whole of it.
PHASES = 8

# The textbook takes the quantiser as a unit gain plus a white error spread evenly over one
# step, whose power is Delta^2 / 12 = 1/3 for the step of 2 between the levels +-1, because
# the NTF (1 - z^-1)^2 is written for that unit gain. It holds for the ideal loop at -60 dBFS
# averaged over the tone's phase. At -6 dBFS the quantiser's input swings further, its gain
# falls to about 0.71, and the linearised error power below is the one that holds.
TEXTBOOK_ERROR_POWER = 2.0**2 / 12


def textbook_noise(error_power=TEXTBOOK_ERROR_POWER, osr=spectrum.OSR):
    """In-band noise of an ideal second-order loop, the error power times pi^4 / (5 OSR^5)."""
    return error_power * math.pi**4 / (5 * osr**5)


def ideal_run(level_dbfs, cycles=spectrum.MIN_CYCLES, phase=0.0):
    """The unclipped, noiseless loop on a coherent sine, and the sine and its bin."""
    inputs, tone = dsm.sine(level_dbfs, cycles, phase=phase)
    return dsm.simulate(inputs, A1, C2), inputs, tone


def pydsm_bits(inputs):
    """pydsm's simulation of the NTF (1 - z^-1)^2 with a two-level quantiser."""
    return simulateDSM(np.asarray(inputs, dtype=float), NTF, nlev=2)[0]


def pydsm_delayed_bits(inputs):
    """pydsm's bits for the input delayed by one cycle, less that first cycle.

    From zero states pydsm's first output is +1, the y that the loop starts from, so these bits
    and the loop's are the same modulator from the same start.
    """
    values = np.asarray(inputs, dtype=float)
    return pydsm_bits(np.concatenate(([0.0], values[:-1])))[1:]


def linearised_error_power(run, a1=A1, c2=C2):
    """The quantiser's error power referred through its least-squares gain, and that gain.

    In the unit-gain normalisation the quantiser sees w = u2 / (a1 c2). The 1-bit quantiser's
    gain is then k = E[y w] / E[w^2] and its error e = y - k w, and in band the NTF becomes
    (1 - z^-1)^2 / k, so the error power that goes with the textbook factor is E[e^2] / k^2.
    """
    w = run.u2 / (a1 * c2)
    y = run.bits.astype(float)
    gain = float(np.mean(y * w) / np.mean(w * w))
    return float(np.mean((y - gain * w) ** 2)) / gain**2, gain


def phase_spread(level_dbfs, cycles=spectrum.MIN_CYCLES, phases=PHASES):
    """In-band noise and linearised error power of the ideal loop at phases over half a period."""
    rows = []
    for index in range(phases):
        run, _, tone = ideal_run(level_dbfs, cycles, math.pi * index / phases)
        rows.append((spectrum.measure(run.bits, tone_bin=tone).noise_power, linearised_error_power(run)[0]))
    return rows


def figures(level_dbfs, cycles=spectrum.MIN_CYCLES):
    """The loop's in-band noise against pydsm and the textbook at one level."""
    run, inputs, tone = ideal_run(level_dbfs, cycles)
    ours = spectrum.measure(run.bits, tone_bin=tone)
    theirs = spectrum.measure(pydsm_bits(inputs), tone_bin=tone)
    delayed = pydsm_delayed_bits(inputs)
    spread = phase_spread(level_dbfs, cycles)
    noise = [row[0] for row in spread]
    error_power = float(np.mean([row[1] for row in spread]))
    return {
        "level_dbfs": level_dbfs,
        "cycles": cycles,
        "tone_bin": tone,
        "loop_noise": ours.noise_power,
        "loop_dr_db": ours.dr_db,
        "loop_sndr_db": ours.sndr_db,
        "pydsm_noise": theirs.noise_power,
        "loop_over_pydsm_db": 10 * math.log10(ours.noise_power / theirs.noise_power),
        "pydsm_delayed_differing_bits": int(np.count_nonzero(delayed != run.bits[:-1])),
        "phase_noise_min": min(noise),
        "phase_noise_max": max(noise),
        "phase_noise_mean": float(np.mean(noise)),
        "textbook_noise": textbook_noise(),
        "phase_mean_over_textbook_db": 10 * math.log10(np.mean(noise) / textbook_noise()),
        "quantiser_gain": linearised_error_power(run)[1],
        "linearised_error_power": error_power,
        "linearised_noise": textbook_noise(error_power),
        "phase_mean_over_linearised_db": 10 * math.log10(np.mean(noise) / textbook_noise(error_power)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skold_post.reference", description="ideal loop against pydsm and the textbook")
    parser.add_argument("--cycles", type=int, default=spectrum.MIN_CYCLES)
    arguments = parser.parse_args(argv)

    rows = []
    for level in LEVELS_DBFS:
        print(f"ideal loop and pydsm at {level:g} dBFS, {arguments.cycles} cycles", file=sys.stderr, flush=True)
        rows.append(figures(level, arguments.cycles))
    print(json.dumps(rows, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
