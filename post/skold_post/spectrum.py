# Bitstream spectrum, DR and SNDR

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.signal import windows

OSR = 256
FS_HZ = 128e3
FULL_SCALE_POWER = 0.5**2 / 2
MIN_CYCLES = 1 << 17

# Under the periodic Hann window a coherent tone falls in its own bin and the one on each side,
# and a DC level in bins 0 and 1, so exactly these bins are excluded. Every further bin would
# drop noise that the definition counts, 1/257 of a white floor each.
DC_BINS = 2
TONE_SIDE_BINS = 1

# A tone off its bin leaks past them into the noise, so a record is refused when the leakage
# that its offset implies exceeds this share of the in-band noise.
LEAKAGE_SHARE = 0.01


class SpectrumError(ValueError):
    """A bitstream or a record that cannot be read or measured."""


@dataclass
class Measurement:
    cycles: int
    osr: int
    tone_bin: int
    tone_power: float
    noise_power: float

    @property
    def dr_db(self):
        return 10 * np.log10(FULL_SCALE_POWER / self.noise_power)

    @property
    def sndr_db(self):
        return 10 * np.log10(self.tone_power / self.noise_power)

    @property
    def tone_dbfs(self):
        return 10 * np.log10(self.tone_power / FULL_SCALE_POWER)


def read_bits(path):
    """A bitstream file, one bit a line, each +1 or -1."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpectrumError(f"bitstream {path}: no such file")
    except UnicodeDecodeError:
        raise SpectrumError(f"bitstream {path}: not a text file")
    lines = text.splitlines()
    if not lines:
        raise SpectrumError(f"bitstream {path}: empty")
    bits = np.empty(len(lines), dtype=np.int8)
    for number, line in enumerate(lines, 1):
        token = line.strip()
        if not token:
            raise SpectrumError(f"bitstream {path}, line {number}: empty line")
        try:
            value = float(token)
        except ValueError:
            raise SpectrumError(f"bitstream {path}, line {number}: {token!r} is not a number")
        if value not in (1.0, -1.0):
            raise SpectrumError(f"bitstream {path}, line {number}: {token!r} is not +1 or -1")
        bits[number - 1] = value
    return bits


def power_spectrum(record):
    """One-sided power in each bin under the periodic Hann window, scaled so that white noise
    sums to its variance and a coherent tone of amplitude A sums to A^2/2 over its bins."""
    values = np.asarray(record, dtype=float)
    window = windows.hann(values.size, sym=False)
    power = 2 * np.abs(np.fft.rfft(values * window)) ** 2 / (values.size * np.sum(window**2))
    power[0] /= 2
    return power


def band_bins(cycles, osr):
    """The last in-band bin, at fs/(2 OSR)."""
    return cycles // (2 * osr)


def split_band(power, last, tone_bin):
    """Tone power over its excluded bins and the in-band power outside DC and the tone."""
    tone = slice(tone_bin - TONE_SIDE_BINS, tone_bin + TONE_SIDE_BINS + 1)
    keep = np.ones(last + 1, dtype=bool)
    keep[:DC_BINS] = False
    keep[tone] = False
    return float(np.sum(power[tone])), float(np.sum(power[: last + 1][keep]))


def tone_offset(power, tone_bin):
    """Offset of a tone from its bin, in bins, from the power in the two bins beside it.

    Under the Hann window the amplitudes beside a tone at k + d stand in the ratio
    r = (1 + d)(2 + d) / ((1 - d)(2 - d)), solved here for the root near 0.
    """
    below, above = power[tone_bin - 1], power[tone_bin + 1]
    if not (below > 0 and above > 0):
        raise SpectrumError(f"the bins beside the tone in bin {tone_bin} are empty, so it is not a windowed tone")
    ratio = np.sqrt(above / below)
    return float(4 * (ratio - 1) / (3 * (ratio + 1) + np.sqrt(9 * (ratio + 1) ** 2 - 8 * (ratio - 1) ** 2)))


def leakage(tone_power, offset, cycles, osr, tone_bin):
    """In-band power outside DC and the tone bins of a lone tone offset from its bin."""
    amplitude = np.sqrt(2 * tone_power)
    tone = amplitude * np.sin(2 * np.pi * (tone_bin + offset) * np.arange(cycles) / cycles)
    return split_band(power_spectrum(tone), band_bins(cycles, osr), tone_bin)[1]


def measure(record, osr=OSR, tone_bin=None):
    """In-band noise and distortion power with DC and the tone excluded, and the tone's power.

    Without tone_bin the tone is the strongest in-band bin above the DC bins.
    """
    values = np.asarray(record, dtype=float)
    if values.ndim != 1 or values.size < MIN_CYCLES:
        raise SpectrumError(f"a record needs at least {MIN_CYCLES} cycles, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("the record holds a value that is not finite")
    last = band_bins(values.size, osr)
    if last < DC_BINS + 2 * TONE_SIDE_BINS + 1:
        raise SpectrumError(f"OSR {osr} leaves only {last} bins in band")

    power = power_spectrum(values)
    if tone_bin is None:
        tone_bin = DC_BINS + int(np.argmax(power[DC_BINS : last + 1]))
    if not DC_BINS + TONE_SIDE_BINS <= tone_bin <= last - TONE_SIDE_BINS:
        raise SpectrumError(
            f"tone bin {tone_bin} is not in band clear of DC (bins {DC_BINS + TONE_SIDE_BINS} to {last - TONE_SIDE_BINS})")
    tone_power, noise_power = split_band(power, last, tone_bin)
    if not noise_power > 0:
        raise SpectrumError("no in-band noise: the record is not a modulator's output")
    if not tone_power > noise_power:
        raise SpectrumError(f"no tone in bin {tone_bin} stands above the in-band noise {noise_power:.3g}")

    # refuse a tone whose leakage would count as noise
    offset = tone_offset(power, tone_bin)
    leaked = leakage(tone_power, offset, values.size, osr, tone_bin)
    if leaked > LEAKAGE_SHARE * noise_power:
        raise SpectrumError(
            f"the tone in bin {tone_bin} lies {offset:+.2e} bins off it and leaks {leaked:.3g} into the band, "
            f"more than {LEAKAGE_SHARE:.0%} of the in-band noise {noise_power:.3g}: make it a whole number of periods")
    return Measurement(values.size, osr, tone_bin, tone_power, noise_power)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skold_post.spectrum", description="DR and SNDR of a bitstream file")
    parser.add_argument("bitstream", help="one bit a line, +1 or -1")
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--tone-bin", type=int, help="the strongest in-band bin unless given")
    parser.add_argument("--fs", type=float, default=FS_HZ, help="sample rate in Hz, for the tone's frequency")
    arguments = parser.parse_args(argv)

    try:
        print(f"reading {arguments.bitstream}", file=sys.stderr, flush=True)
        measurement = measure(read_bits(arguments.bitstream), arguments.osr, arguments.tone_bin)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    result = {
        "cycles": measurement.cycles,
        "osr": measurement.osr,
        "tone_bin": measurement.tone_bin,
        "tone_hz": measurement.tone_bin * arguments.fs / measurement.cycles,
        "tone_dbfs": measurement.tone_dbfs,
        "noise_power": measurement.noise_power,
        "dr_db": measurement.dr_db,
        "sndr_db": measurement.sndr_db,
    }
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
