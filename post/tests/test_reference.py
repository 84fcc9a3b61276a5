# Ideal loop against pydsm and the textbook

import math

import numpy as np
import pytest

from skold_post import reference, spectrum


def decibels(first, second):
    return 10 * math.log10(first / second)


@pytest.mark.parametrize("level", reference.LEVELS_DBFS)
def test_pydsm_runs_the_same_modulator_bit_for_bit(level):
    print(f"pydsm on the input delayed by one cycle at {level:g} dBFS")
    run, inputs, _ = reference.ideal_run(level)
    delayed = reference.pydsm_delayed_bits(inputs)

    assert np.array_equal(delayed, run.bits[:-1])


@pytest.mark.parametrize("level", reference.LEVELS_DBFS)
def test_in_band_noise_within_1_db_of_pydsm(level):
    print(f"ideal loop and pydsm on the same record at {level:g} dBFS")
    run, inputs, tone = reference.ideal_run(level)
    ours = spectrum.measure(run.bits, tone_bin=tone).noise_power
    theirs = spectrum.measure(reference.pydsm_bits(inputs), tone_bin=tone).noise_power
    print(f"  loop {ours:.4g}, pydsm {theirs:.4g}, {decibels(ours, theirs):+.2f} dB")

    # pydsm starts one cycle later on the same record, which alone moves the noise 0.85 dB
    assert abs(decibels(ours, theirs)) < 1.0


def test_textbook_figure_by_hand():
    print("(1/3) pi^4 / (5 * 256^5)")
    assert reference.textbook_noise() == pytest.approx(5.9062e-12, rel=1e-4)
    assert reference.textbook_noise(1.0, 128) == pytest.approx(math.pi**4 / 5 / 128**5, rel=1e-12)


def test_textbook_within_1_db_at_minus_60_dbfs():
    print("ideal loop at -60 dBFS averaged over the tone's phase, against Delta^2/12")
    noise = np.mean([row[0] for row in reference.phase_spread(-60.0)])
    print(f"  loop {noise:.4g}, textbook {reference.textbook_noise():.4g}, {decibels(noise, reference.textbook_noise()):+.2f} dB")

    assert abs(decibels(noise, reference.textbook_noise())) < 1.0


def test_textbook_with_the_quantisers_gain_within_1_db_at_minus_6_dbfs():
    print("ideal loop at -6 dBFS averaged over the tone's phase, against the linearised error power")
    rows = reference.phase_spread(-6.0)
    noise = np.mean([row[0] for row in rows])
    hand = reference.textbook_noise(np.mean([row[1] for row in rows]))
    print(f"  loop {noise:.4g}, linearised textbook {hand:.4g}, {decibels(noise, hand):+.2f} dB")

    assert abs(decibels(noise, hand)) < 1.0
    assert decibels(noise, reference.textbook_noise()) > 1.0


def test_quantiser_gain_of_an_exact_sign():
    print("quantiser input w = 2 y: gain 1/2 and no error")
    class Run:
        bits = np.array([1, -1, -1, 1], dtype=np.int8)
        u2 = 0.25 * 2.0 * bits

    error_power, gain = reference.linearised_error_power(Run, 0.5, 0.5)
    assert gain == 0.5 and error_power == 0.0
