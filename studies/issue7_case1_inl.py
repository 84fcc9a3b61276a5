#!/usr/bin/env python3
"""Step errors that tl_model_err lets through"""

import numpy as np

CYCLES = 1 << 16
CUBIC = 0.015
PATTERN_RMS = 1e-3
FS = 128e3
OSR = 256
PCT_FS = 0.005
SEED = 7


def loop(inputs, step_error, settle=2048):
    """Second-order loop with a1 = c2 = 0.5 and d2 = 0.25, bits after settling."""
    u1 = u2 = 0.0
    y = 1.0
    bits = np.empty(len(inputs))
    for n, x in enumerate(inputs):
        u1 += 0.5 * step_error(x - y, n)
        u2 += 0.5 * u1 - 0.25 * y
        y = 1.0 if u2 >= 0 else -1.0
        bits[n] = y
    return bits[settle:]


def end_point_inl(x, xhat):
    line = xhat[0] + (xhat[-1] - xhat[0]) * (x - x[0]) / (x[-1] - x[0])
    return np.max(np.abs(xhat - line)) / PCT_FS


# Run the cubic step error at 17 DC inputs
print(f"cubic step error s - {CUBIC}*s^3, {CYCLES} cycles per input", flush=True)
inputs = np.linspace(-0.4, 0.4, 17)
means = []
for x in inputs:
    bits = loop(np.full(CYCLES + 2048, x), lambda s, n: s - CUBIC * s**3)
    means.append(bits.mean())
    print(f"  x = {x:+.3f}  mean(y) = {means[-1]:+.6f}", flush=True)
means = np.array(means)

# Compare with the charge balance of the two step sizes
plus = (inputs + 1) - CUBIC * (inputs + 1) ** 3
minus = (inputs - 1) - CUBIC * (inputs - 1) ** 3
balance = (plus + minus) / (plus - minus)
print(f"INL from the loop: {end_point_inl(inputs, means):.3f} %FS")
print(f"INL from the charge balance: {end_point_inl(inputs, balance):.3f} %FS")

# Add a white step error to a -60 dBFS tone
print(f"white step error of {PATTERN_RMS} rms, -60 dBFS tone, 2^17 cycles", flush=True)
length = 1 << 17
tone_bin = round(62.5 / (FS / length))
time = np.arange(length + 2048)
tone = 0.5e-3 * np.sin(2 * np.pi * tone_bin * time / length)
band = int(FS / (2 * OSR) / (FS / length))
window = np.hanning(length)
for rms in (0.0, PATTERN_RMS):
    noise = np.random.default_rng(SEED).normal(0.0, rms, len(time))
    bits = loop(tone, lambda s, n: s + noise[n])
    spectrum = 2 * np.abs(np.fft.rfft(bits * window)) ** 2 / (length * np.sum(window**2))
    keep = np.ones(band + 1, bool)
    keep[:3] = False
    keep[tone_bin - 3:tone_bin + 4] = False
    power = spectrum[: band + 1][keep].sum()
    print(f"  rms {rms:g}: in-band noise {power:.3g}, DR {10 * np.log10(0.125 / power):.1f} dB")
print(f"white estimate for {PATTERN_RMS} rms: {10 * np.log10(0.125 * OSR / PATTERN_RMS**2):.1f} dB")
