# vcm bench figures on known waveforms

import re
import sys
import tomllib
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))

import vcm_post  # noqa: E402
from vcm_post import KickError  # noqa: E402


def deck_params(name):
    params = {}
    for line in (BENCHES / name).read_text().split("\n"):
        match = re.match(r"^\.param (\w+) = (.+)$", line.strip())
        if match:
            params[match.group(1)] = match.group(2)
    return params


def seconds(text):
    units = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(text[:-1]) * units[text[-1]] if text[-1] in units else float(text)


def test_decks_match_the_spec_and_the_post_script():
    print("vcm_post: deck timing and currents against the post script and the spec")
    spec = tomllib.loads((ROOT / "specs" / "cdc.toml").read_text())
    kick = deck_params("vcm_kick.sp")
    assert seconds(kick["period"]) == pytest.approx(vcm_post.PERIOD)
    assert seconds(kick["delay"]) == pytest.approx(vcm_post.DELAY)
    assert kick["high"] == "{period / 2 - 40n}"
    assert vcm_post.HIGH == pytest.approx(vcm_post.PERIOD / 2 - 40e-9)
    assert int(kick["cycles"]) == vcm_post.CYCLES
    assert vcm_post.PERIOD == pytest.approx(1e-3 / spec["modulator"]["fs_ksps"])
    assert seconds(kick["ivr"]) == pytest.approx(spec["bias"]["ivr_ua"] * 1e-6)
    assert seconds(kick["ivx"]) == pytest.approx(spec["bias"]["ivx_ua"] * 1e-6)
    # the levels come from the bias cell itself
    dc = (BENCHES / "vcm_dc.sp").read_text()
    assert "Xbias ibn1 ibp1 ibn2 ibp2 ivr ivx vddb 0 bias" in dc
    assert vcm_post.GAIN_DB == spec["modulator"]["ota1_linear_gain_db"]


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def test_missing_garbled_or_short_files_fail(tmp_path):
    with pytest.raises(KickError, match="missing"):
        vcm_post.read_table(tmp_path / "none.dat", ["time"])
    write(tmp_path / "a.dat", ["time", "v(vcmr)"], [[0, 1.3]])
    with pytest.raises(KickError, match="no column v\\(dmid\\)"):
        vcm_post.read_table(tmp_path / "a.dat", ["time", "v(dmid)"])
    (tmp_path / "b.dat").write_text("time v(vcmr)\n0 1.3\n1e-9 abc\n")
    with pytest.raises(KickError, match="line 3"):
        vcm_post.read_table(tmp_path / "b.dat", ["time", "v(vcmr)"])
    (tmp_path / "c.dat").write_text("time v(vcmr)\n0 nan\n")
    with pytest.raises(KickError, match="not finite"):
        vcm_post.read_table(tmp_path / "c.dat", ["time", "v(vcmr)"])
    (tmp_path / "d.dat").write_text("time v(vcmr)\n")
    with pytest.raises(KickError, match="no rows"):
        vcm_post.read_table(tmp_path / "d.dat", ["time", "v(vcmr)"])


def waveform(level, ripple, dmid_offset=0.0, supply=0.25e-6, cycles=vcm_post.CYCLES):
    """A level with a square ripple: +ripple in the first half of each cycle, -ripple after."""
    rows = []
    for cycle in range(cycles):
        start = cycle * vcm_post.PERIOD
        for share, sign in ((0.0, 1), (0.5 - 1e-9, 1), (0.5, -1), (1.0 - 1e-9, -1)):
            v = level + sign * ripple
            rows.append([start + share * vcm_post.PERIOD, v, v - dmid_offset, supply, supply])
    rows.append([cycles * vcm_post.PERIOD, level + ripple, level + ripple - dmid_offset, supply, supply])
    return rows


def test_kick_figures_of_a_known_ripple():
    print("vcm_post: a 10 mV square ripple about 1.31 V from a level of 1.3 V")
    figures = vcm_post.figures(waveform(1.31, 0.01, dmid_offset=2e-6), 1.3)
    assert figures["vcmr_mean"] == pytest.approx(1.31, abs=1e-6)
    assert figures["vcmr_shift_mv"] == pytest.approx(10.0, abs=1e-3)
    # the end of phase A falls in the first half of the cycle
    assert figures["vcmr_end_low"] == pytest.approx(1.32)
    assert figures["vcmr_end_high"] == pytest.approx(1.32)
    assert figures["vcmr_peak"] == pytest.approx(1.32)
    assert figures["vcmr_trough"] == pytest.approx(1.30)
    assert figures["reset_err_uv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(0.5)


def test_kick_figures_pick_the_worst_end_in_both_orders():
    rows = waveform(1.3, 0.0)
    low_first = [row[:] for row in rows]
    high_first = [row[:] for row in rows]
    first, last = vcm_post.CYCLES - vcm_post.KEPT, vcm_post.CYCLES - 1
    for table, (early, late) in ((low_first, (1.25, 1.35)), (high_first, (1.35, 1.25))):
        for row in table:
            cycle = int(row[0] / vcm_post.PERIOD + 1e-9)
            if cycle == first:
                row[1] = row[2] = early
            elif cycle == last:
                row[1] = row[2] = late
    for table in (low_first, high_first):
        figures = vcm_post.figures(table, 1.3)
        assert figures["vcmr_end_low"] == pytest.approx(1.25)
        assert figures["vcmr_end_high"] == pytest.approx(1.35)


def test_a_run_that_ends_early_fails():
    with pytest.raises(KickError, match="before the last cycle ends"):
        vcm_post.figures(waveform(1.3, 0.0, cycles=vcm_post.CYCLES - 1), 1.3)


def follower(low, high, vcmx_step=0.005):
    """A unity-gain sweep whose gain holds from low to high and collapses outside."""
    vin, out, supply = [], [], []
    v = 0.3
    level = 0.0
    while v <= 3.2 + 1e-9:
        vin.append(v)
        if low <= v <= high:
            level += vcmx_step * (1 - 1e-4) if vin[:-1] else 0.0
        else:
            level += vcmx_step * 0.5 if vin[:-1] else 0.0
        out.append(level)
        supply.append(-3e-6)
        v += vcmx_step
    return vin, out, supply


def test_input_range_and_margin_of_a_known_follower():
    vin, out, supply = follower(1.0, 2.9)
    low, high, margin = vcm_post.input_range(vin, out, supply, 1.5)
    assert low == pytest.approx(1.0, abs=0.006)
    assert high == pytest.approx(2.9, abs=0.006)
    assert margin == pytest.approx(500, abs=6)
    # the nearer edge decides, in both orders
    assert vcm_post.input_range(vin, out, supply, 2.5)[2] == pytest.approx(400, abs=6)
    assert vcm_post.input_range(vin, out, supply, 1.2)[2] == pytest.approx(200, abs=6)


def test_gain_just_under_the_bar_does_not_hold():
    # a follower slope of A / (1 + A) at 59.9 dB misses, at 60.1 dB holds
    for gain_db, holds in ((59.9, False), (60.1, True)):
        gain = 10 ** (gain_db / 20)
        vin = [1.0 + 0.005 * i for i in range(200)]
        out = [v * gain / (1 + gain) for v in vin]
        supply = [-3e-6] * len(vin)
        if holds:
            assert vcm_post.input_range(vin, out, supply, 1.5)[2] > 0
        else:
            with pytest.raises(KickError, match="holds its gain at no input"):
                vcm_post.input_range(vin, out, supply, 1.5)


def test_supply_current_that_drops_ends_the_range():
    vin, out, supply = follower(0.5, 3.1)
    supply = [-3e-6 if v >= 1.1 else -2.8e-6 for v in vin]
    low, _, _ = vcm_post.input_range(vin, out, supply, 1.5)
    assert low == pytest.approx(1.1, abs=0.006)


def test_vcmx_outside_the_range_gives_a_negative_margin():
    vin, out, supply = follower(1.0, 2.9)
    _, _, margin = vcm_post.input_range(vin, out, supply, 0.95)
    assert margin == pytest.approx(-50, abs=6)


def test_a_sweep_that_does_not_rise_fails():
    with pytest.raises(KickError, match="does not rise"):
        vcm_post.input_range([1.0, 1.0, 1.1], [1.0, 1.0, 1.1], [0, 0, 0], 1.0)
    with pytest.raises(KickError, match="does not rise"):
        vcm_post.input_range([1.0, 1.1], [1.0, 1.1], [0, 0], 1.0)
