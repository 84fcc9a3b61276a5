# Behavioural loop tests

import json
import math
import subprocess
import sys

import numpy as np
import pytest

from skold_post import dsm, spectrum

OSR = spectrum.OSR
CYCLES = spectrum.MIN_CYCLES


def test_first_cycles_follow_the_phase_order():
    print("x = 0.25, a1 = c2 = 0.5, d2 = 0.25, worked by hand")
    run = dsm.simulate(dsm.dc(0.25, 4), 0.5, 0.5)

    # int2 samples u1 after this cycle's integration, against the previous bit
    assert run.u1.tolist() == [-0.375, 0.25, 0.875, 0.5]
    assert run.u2.tolist() == [-0.4375, -0.0625, 0.625, 0.625]
    assert run.bits.tolist() == [-1, -1, 1, 1]


def test_comparator_takes_zero_as_plus_one():
    print("x = 0 puts u2 at exactly 0 in cycle 3")
    run = dsm.simulate(dsm.dc(0.0, 4), 0.5, 0.5)

    assert run.u2[3] == 0.0
    assert run.bits.tolist() == [-1, -1, 1, 1]


def test_bits_balance_the_charge_of_int1():
    print("x - mean(y) against the final u1 over 4096 cycles")
    a1, x, cycles = 0.37, 0.3, 4096
    run = dsm.simulate(dsm.dc(x, cycles), a1, 0.61)

    # int1 integrates each cycle against the bit before it, +1 before the first
    previous = np.r_[1, run.bits[:-1]]
    assert x - previous.mean() == pytest.approx(run.u1[-1] / (a1 * cycles), abs=1e-12)
    assert abs(x - run.bits.mean()) < 3 / cycles


def test_d2_defaults_to_a1_c2():
    print("d2 left out against d2 = a1 c2")
    inputs, _ = dsm.sine(-6, 4096)
    default = dsm.simulate(inputs, 0.3, 0.45)
    given = dsm.simulate(inputs, 0.3, 0.45, d2=0.3 * 0.45)
    other = dsm.simulate(inputs, 0.3, 0.45, d2=0.2)

    assert np.array_equal(default.u2, given.u2)
    assert not np.array_equal(default.u2, other.u2)


@pytest.mark.parametrize("cycles, cycle, value", [(1, 0, -0.375), (3, 2, 0.875)])
def test_int1_limit_just_reached_and_just_exceeded(cycles, cycle, value):
    print(f"|u1| = {abs(value)} in cycle {cycle} against a limit on it and one step under it")
    inputs = dsm.dc(0.25, cycles)
    reached = dsm.simulate(inputs, 0.5, 0.5, limit1=abs(value))
    under = np.nextafter(abs(value), 0.0)
    exceeded = dsm.simulate(inputs, 0.5, 0.5, limit1=under)

    assert reached.clipped1 == 0 and reached.u1[cycle] == value
    assert exceeded.clipped1 == 1 and exceeded.u1[cycle] == math.copysign(under, value)
    assert exceeded.clipped2 == 0


@pytest.mark.parametrize("cycles, cycle, value", [(1, 0, -0.4375), (3, 2, 0.625)])
def test_int2_limit_just_reached_and_just_exceeded(cycles, cycle, value):
    print(f"|u2| = {abs(value)} in cycle {cycle} against a limit on it and one step under it")
    inputs = dsm.dc(0.25, cycles)
    reached = dsm.simulate(inputs, 0.5, 0.5, limit2=abs(value))
    under = np.nextafter(abs(value), 0.0)
    exceeded = dsm.simulate(inputs, 0.5, 0.5, limit2=under)

    assert reached.clipped2 == 0 and reached.u2[cycle] == value
    assert exceeded.clipped2 == 1 and exceeded.u2[cycle] == math.copysign(under, value)
    assert exceeded.clipped1 == 0


def test_clipped_int1_loses_the_charge_balance():
    print("x = 0.45 with u1 clipped at a third of its swing")
    free = dsm.simulate(dsm.dc(0.45, 8192), 0.5, 0.5)
    clipped = dsm.simulate(dsm.dc(0.45, 8192), 0.5, 0.5, limit1=free.u1_max / 3)

    assert free.clipped1 == 0 and clipped.clipped1 > 0
    assert abs(clipped.bits.mean() - 0.45) > 10 * abs(free.bits.mean() - 0.45)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_full_scale_is_accepted_and_one_step_beyond_refused(sign):
    print(f"x = {sign * dsm.FULL_SCALE:+} and one float step beyond")
    dsm.simulate(dsm.dc(sign * dsm.FULL_SCALE, 8), 0.5, 0.5)
    beyond = np.nextafter(sign * dsm.FULL_SCALE, sign * 1.0)
    inputs = np.r_[dsm.dc(0.0, 5), beyond, 0.0]

    with pytest.raises(dsm.LoopError, match="cycle 5 lies beyond the full scale"):
        dsm.simulate(inputs, 0.5, 0.5)


@pytest.mark.parametrize(
    "arguments, message",
    [
        ({"a1": 0.0}, "a1 must be a positive"),
        ({"c2": -0.5}, "c2 must be a positive"),
        ({"d2": 0.0}, "d2 must be a positive"),
        ({"a1": math.nan}, "a1 must be a positive"),
        ({"c2": math.inf}, "c2 must be a positive"),
        ({"limit1": 0.0}, "limit1 must be a positive"),
        ({"limit2": -1.0}, "limit2 must be a positive"),
        ({"noise1": -1e-12}, "noise1 must be a finite rms"),
        ({"noise2": math.nan}, "noise2 must be a finite rms"),
        ({"a1": "0.5"}, "a1 must be a positive"),
    ],
)
def test_coefficients_limits_and_noise_out_of_range_are_refused(arguments, message):
    print(f"refusing {arguments}")
    values = {"a1": 0.5, "c2": 0.5} | arguments

    with pytest.raises(dsm.LoopError, match=message):
        dsm.simulate(dsm.dc(0.1, 4), **values)


def test_zero_noise_is_accepted_and_leaves_the_bits():
    print("noise rms of exactly 0 against none")
    inputs, _ = dsm.sine(-6, 4096)
    plain = dsm.simulate(inputs, 0.5, 0.5)
    zero = dsm.simulate(inputs, 0.5, 0.5, noise1=0.0, noise2=0.0)

    assert np.array_equal(plain.u2, zero.u2)


@pytest.mark.parametrize("inputs, message", [([], "non-empty"), ([[0.1, 0.2]], "non-empty"), ([0.1, math.nan], "cycle 1 is not finite")])
def test_empty_or_non_finite_inputs_are_refused(inputs, message):
    print(f"refusing the input {inputs}")
    with pytest.raises(dsm.LoopError, match=message):
        dsm.simulate(inputs, 0.5, 0.5)


def test_record_of_no_cycles_is_refused():
    print("dc and sine of 0 cycles")
    with pytest.raises(dsm.LoopError, match="at least 1"):
        dsm.dc(0.1, 0)
    with pytest.raises(dsm.LoopError, match="at least 1"):
        dsm.sine(-6, 0)


def test_noise_follows_its_seed():
    print("the same seed twice and another seed")
    inputs, _ = dsm.sine(-60, 4096)
    first = dsm.simulate(inputs, 0.5, 0.5, noise1=1e-3, noise2=1e-3, seed=3)
    again = dsm.simulate(inputs, 0.5, 0.5, noise1=1e-3, noise2=1e-3, seed=3)
    other = dsm.simulate(inputs, 0.5, 0.5, noise1=1e-3, noise2=1e-3, seed=4)

    assert np.array_equal(first.u2, again.u2)
    assert not np.array_equal(first.bits, other.bits)


def test_noise_at_int1_adds_its_power_over_the_osr():
    print("white noise of 1e-3 rms in x at int1's input, -60 dBFS tone")
    rms = 1e-3
    inputs, tone = dsm.sine(-60, CYCLES)
    noise = spectrum.measure(dsm.simulate(inputs, 0.5, 0.5, noise1=rms).bits, tone_bin=tone).noise_power
    expected = rms**2 / OSR
    print(f"  in-band noise {noise:.4g} against {expected:.4g}")

    assert abs(10 * math.log10(noise / expected)) < 1.0


@pytest.mark.parametrize("a1", [0.5, 0.25])
def test_noise_at_int2_is_first_order_shaped(a1):
    print(f"white noise of 0.02 rms in u1 at int2's input, a1 = {a1}")
    rms = 0.02
    inputs, tone = dsm.sine(-60, CYCLES)
    noise = spectrum.measure(dsm.simulate(inputs, a1, 0.5, noise2=rms).bits, tone_bin=tone).noise_power

    # referred to x it is rms / a1, shaped by (1 - z^-1)
    band = math.pi / OSR
    expected = (rms / a1) ** 2 * 2 * (band - math.sin(band)) / math.pi
    print(f"  in-band noise {noise:.4g} against {expected:.4g}")

    assert abs(10 * math.log10(noise / expected)) < 1.0


def test_sine_lands_on_the_bin_nearest_62_5_hz():
    print("tone bins of 2^17 and 2^18 cycles")
    assert dsm.tone_bin(1 << 17) == 64
    assert dsm.tone_bin(1 << 18) == 128
    assert dsm.tone_bin(1 << 17, 62.9) == 64
    inputs, tone = dsm.sine(-60, 1 << 17)
    assert tone == 64
    assert np.max(np.abs(inputs)) == pytest.approx(dsm.FULL_SCALE * 1e-3, rel=1e-9)


def test_swing_takes_each_greatest_in_either_order():
    print("x = 0.2 (larger |u1|) and x = -0.05 (larger |u2|) in both orders")
    single = {x: dsm.swing(0.5, 0.5, 0.25, [x], 4096) for x in (0.2, -0.05)}
    assert single[0.2][0] > single[-0.05][0]
    assert single[-0.05][1] > single[0.2][1]

    expected = (single[0.2][0], single[-0.05][1])
    assert dsm.swing(0.5, 0.5, 0.25, [0.2, -0.05], 4096) == expected
    assert dsm.swing(0.5, 0.5, 0.25, [-0.05, 0.2], 4096) == expected


def test_swing_of_no_inputs_is_refused():
    print("swing over an empty list")
    with pytest.raises(dsm.LoopError, match="at least one input"):
        dsm.swing(0.5, 0.5, 0.25, [], 4096)


def test_swing_command_prints_json(post_env):
    print("python -m skold_post.dsm swing over two inputs")
    command = [sys.executable, "-m", "skold_post.dsm", "swing", "--a1", "0.5", "--c2", "0.5", "--d2", "0.25",
               "--cycles", "4096", "--inputs", "0.2", "-0.05"]
    run = subprocess.run(command, capture_output=True, text=True, env=post_env)
    assert run.returncode == 0, run.stderr
    result = json.loads(run.stdout)

    assert (result["u1_max"], result["u2_max"]) == dsm.swing(0.5, 0.5, 0.25, [0.2, -0.05], 4096)
    assert [row["x"] for row in result["inputs"]] == [0.2, -0.05]
    assert result["d2"] == 0.25


def test_swing_command_refuses_an_input_beyond_full_scale(post_env):
    print("python -m skold_post.dsm swing at x = 0.6")
    command = [sys.executable, "-m", "skold_post.dsm", "swing", "--a1", "0.5", "--c2", "0.5", "--cycles", "64", "--inputs", "0.6"]
    run = subprocess.run(command, capture_output=True, text=True, env=post_env)

    assert run.returncode == 1
    assert "beyond the full scale" in run.stderr and run.stdout == ""


def test_run_command_writes_bits_that_spectrum_reads(tmp_path, post_env):
    print("python -m skold_post.dsm run at -60 dBFS, then python -m skold_post.spectrum")
    bits = tmp_path / "bits.txt"
    command = [sys.executable, "-m", "skold_post.dsm", "run", "--a1", "0.5", "--c2", "0.5", "--cycles", str(CYCLES),
               "--tone-dbfs", "-60", "--out", str(bits)]
    run = subprocess.run(command, capture_output=True, text=True, env=post_env)
    assert run.returncode == 0, run.stderr
    assert json.loads(run.stdout)["tone_bin"] == 64

    measured = subprocess.run([sys.executable, "-m", "skold_post.spectrum", str(bits)], capture_output=True, text=True, env=post_env)
    assert measured.returncode == 0, measured.stderr
    result = json.loads(measured.stdout)
    inputs, tone = dsm.sine(-60, CYCLES)
    direct = spectrum.measure(dsm.simulate(inputs, 0.5, 0.5).bits, tone_bin=tone)

    assert result["tone_bin"] == 64 and result["tone_hz"] == 62.5
    assert result["dr_db"] == pytest.approx(direct.dr_db, abs=1e-9)
    assert result["tone_dbfs"] == pytest.approx(-60, abs=0.01)
