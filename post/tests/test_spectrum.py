# Spectrum, DR and SNDR tests

import math
import subprocess
import sys

import numpy as np
import pytest

from skold_post import spectrum

CYCLES = spectrum.MIN_CYCLES
TONE = 64
LAST = spectrum.band_bins(CYCLES, spectrum.OSR)


def tones(*parts, cycles=CYCLES, offset=0.0):
    """A sum of sines given as (bin, amplitude), each a whole number of periods, plus a DC offset."""
    time = np.arange(cycles)
    record = np.full(cycles, offset)
    for k, amplitude in parts:
        record += amplitude * np.sin(2 * np.pi * k * time / cycles + 0.3 * k)
    return record


def test_dr_of_a_synthetic_record():
    print("-60 dBFS tone, two spurs of known power and a DC offset")
    record = tones((TONE, 5e-4), (100, 4e-6), (200, 2e-6), offset=0.01)
    measured = spectrum.measure(record, tone_bin=TONE)
    noise = (4e-6**2 + 2e-6**2) / 2

    assert measured.noise_power == pytest.approx(noise, rel=1e-9)
    assert measured.dr_db == pytest.approx(10 * math.log10(0.125 / noise), abs=1e-6)
    assert measured.tone_dbfs == pytest.approx(-60, abs=1e-6)


def test_sndr_counts_in_band_harmonics_only():
    print("-6 dBFS tone, its third harmonic in band, its fifth out of band, and a spur")
    record = tones((TONE, 0.25), (3 * TONE, 2.5e-5), (5 * TONE, 1e-3), (100, 2.5e-5))
    measured = spectrum.measure(record, tone_bin=TONE)
    noise = 2 * 2.5e-5**2 / 2

    assert 5 * TONE > LAST
    assert measured.noise_power == pytest.approx(noise, rel=1e-9)
    assert measured.sndr_db == pytest.approx(10 * math.log10(0.25**2 / 2 / noise), abs=1e-6)


# A coherent spur puts 1/6, 2/3 and 1/6 of its power in the bins below, on and above it.
@pytest.mark.parametrize(
    "spur, share",
    [
        (TONE + 3, 1.0),
        (TONE + 2, 5 / 6),
        (TONE - 3, 1.0),
        (TONE - 2, 5 / 6),
        (3, 1.0),
        (2, 5 / 6),
        (LAST - 1, 1.0),
        (LAST, 5 / 6),
        (LAST + 1, 1 / 6),
    ],
)
def test_spur_at_each_edge_of_the_excluded_bins_and_the_band(spur, share):
    print(f"spur in bin {spur}, expecting {share:.4f} of its power as noise")
    measured = spectrum.measure(tones((TONE, 5e-4), (spur, 1e-5)), tone_bin=TONE)

    assert measured.noise_power == pytest.approx(share * 1e-5**2 / 2, rel=1e-6)


@pytest.mark.parametrize("strong, weak", [(TONE, 100), (100, TONE)])
def test_tone_is_the_strongest_in_band_bin_in_either_order(strong, weak):
    print(f"tones in bins {strong} (strong) and {weak} (weak)")
    measured = spectrum.measure(tones((strong, 5e-4), (weak, 2e-4)))

    assert measured.tone_bin == strong
    assert measured.noise_power == pytest.approx(2e-4**2 / 2, rel=1e-9)


def test_record_one_cycle_short_is_refused():
    print(f"{CYCLES - 1} cycles")
    spectrum.measure(tones((TONE, 5e-4), (100, 1e-5)), tone_bin=TONE)
    with pytest.raises(spectrum.SpectrumError, match=f"at least {CYCLES} cycles"):
        spectrum.measure(tones((TONE, 5e-4), (100, 1e-5))[:-1], tone_bin=TONE)


@pytest.mark.parametrize("tone_bin, accepted", [(2, False), (3, True), (LAST - 1, True), (LAST, False)])
def test_tone_bin_clear_of_dc_and_inside_the_band(tone_bin, accepted):
    print(f"tone in bin {tone_bin}")
    record = tones((tone_bin, 5e-4), (100 if tone_bin > 110 else 200, 1e-5))
    if accepted:
        assert spectrum.measure(record, tone_bin=tone_bin).tone_bin == tone_bin
    else:
        with pytest.raises(spectrum.SpectrumError, match="not in band clear of DC"):
            spectrum.measure(record, tone_bin=tone_bin)


@pytest.mark.parametrize("offset", [-0.4, -0.01, 0.001, 0.3])
def test_tone_offset_is_read_from_its_neighbours(offset):
    print(f"tone {offset:+} bins off bin {TONE}")
    record = 0.25 * np.sin(2 * np.pi * (TONE + offset) * np.arange(CYCLES) / CYCLES + 0.7)

    assert spectrum.tone_offset(spectrum.power_spectrum(record), TONE) == pytest.approx(offset, rel=1e-5)


def test_tone_off_its_bin_is_refused():
    print("-6 dBFS tone 0.01 bins off, with a spur at -100 dBFS")
    record = 0.25 * np.sin(2 * np.pi * (TONE + 0.01) * np.arange(CYCLES) / CYCLES) + tones((100, 1e-5))

    with pytest.raises(spectrum.SpectrumError, match="whole number of periods"):
        spectrum.measure(record, tone_bin=TONE)


def test_tone_leakage_just_under_and_just_over_its_share():
    print("-6 dBFS tone whose leakage is 1 % of the in-band noise, moved 1 % either way")
    time = np.arange(CYCLES)
    spur = tones((100, 1e-5))

    def excess(offset):
        record = 0.25 * np.sin(2 * np.pi * (TONE + offset) * time / CYCLES) + spur
        power = spectrum.power_spectrum(record)
        tone_power, noise_power = spectrum.split_band(power, LAST, TONE)
        leaked = spectrum.leakage(tone_power, spectrum.tone_offset(power, TONE), CYCLES, spectrum.OSR, TONE)
        return leaked - spectrum.LEAKAGE_SHARE * noise_power, record

    low, high = 0.0, 1e-3
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle)[0] < 0 else (low, middle)
    print(f"  boundary at {low:.4e} bins")

    spectrum.measure(excess(0.99 * low)[1], tone_bin=TONE)
    with pytest.raises(spectrum.SpectrumError, match="whole number of periods"):
        spectrum.measure(excess(1.01 * low)[1], tone_bin=TONE)


def test_record_without_a_tone_is_refused():
    print("a constant record and a random one")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.measure(np.ones(CYCLES))
    noise = np.where(np.random.default_rng(5).random(CYCLES) < 0.5, -1.0, 1.0)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.measure(noise)


def test_record_that_is_not_finite_is_refused():
    print("a NaN in the record")
    record = tones((TONE, 5e-4), (100, 1e-5))
    record[1000] = math.nan
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.measure(record, tone_bin=TONE)


def test_white_noise_sums_to_its_variance():
    print("white noise of 0.1 rms")
    power = spectrum.power_spectrum(np.random.default_rng(11).normal(0.0, 0.1, CYCLES))
    assert np.sum(power) == pytest.approx(0.01, rel=0.02)


def test_bitstream_of_every_spelling_is_read(tmp_path):
    print("+1, -1, 1, padded 1 and -1.0")
    path = tmp_path / "bits.txt"
    path.write_text("+1\n-1\n1\n 1 \n-1.0\n")

    bits = spectrum.read_bits(path)
    assert bits.tolist() == [1, -1, 1, 1, -1]
    assert bits.dtype == np.int8


@pytest.mark.parametrize(
    "content, message",
    [
        ("", "empty"),
        ("1\n-1\nabc\n", "line 3: 'abc' is not a number"),
        ("1\n0\n", "line 2: '0' is not \\+1 or -1"),
        ("1\n2\n", "line 2: '2' is not \\+1 or -1"),
        ("1\nnan\n", "line 2: 'nan' is not \\+1 or -1"),
        ("1\n\n-1\n", "line 2: empty line"),
        ("1 -1\n", "line 1: '1 -1' is not a number"),
        (b"\xff\xfe\x00", "not a text file"),
    ],
)
def test_garbled_bitstream_is_refused(tmp_path, content, message):
    print(f"refusing the bitstream {content!r}")
    path = tmp_path / "bits.txt"
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)

    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.read_bits(path)


def test_missing_bitstream_is_refused(tmp_path):
    print("a file that does not exist")
    with pytest.raises(spectrum.SpectrumError, match="no such file"):
        spectrum.read_bits(tmp_path / "absent.txt")


@pytest.mark.parametrize("content", [None, "", "1\n-1\nx\n"])
def test_spectrum_command_fails_on_a_bad_bitstream(tmp_path, post_env, content):
    print(f"python -m skold_post.spectrum on {content!r}")
    path = tmp_path / "bits.txt"
    if content is not None:
        path.write_text(content)
    run = subprocess.run([sys.executable, "-m", "skold_post.spectrum", str(path)], capture_output=True, text=True, env=post_env)

    assert run.returncode == 1
    assert run.stderr.splitlines()[-1].startswith(f"spectrum: bitstream {path}")
    assert run.stdout == ""


def test_spectrum_command_fails_on_a_short_bitstream(tmp_path, post_env):
    print("python -m skold_post.spectrum on 1000 bits")
    path = tmp_path / "bits.txt"
    path.write_text("1\n-1\n" * 500)
    run = subprocess.run([sys.executable, "-m", "skold_post.spectrum", str(path)], capture_output=True, text=True, env=post_env)

    assert run.returncode == 1
    assert f"at least {CYCLES} cycles" in run.stderr
