# vcm crossing study

import sys
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(STUDIES))

import vcm_crossings  # noqa: E402
from vcm_post import KickError  # noqa: E402


def test_window_follows_the_crossing_temperature():
    print("vcm_crossings: the window of each crossing")
    assert vcm_crossings.window("ss_cold_3v0") == (1.2, 1.68)
    assert vcm_crossings.window("ff_hot_3v0") == (1.2, 1.49)
    # the tswitch study gives no limit at 3.6 V, so the switches' range bounds it
    assert vcm_crossings.window("ss_cold_3v6") == (1.2, 1.75)
    assert vcm_crossings.window("ff_cold") == (1.2, 1.75)
    assert vcm_crossings.window("ss_hot") == (1.2, 1.49)
    assert vcm_crossings.window("tt") == (1.2, 1.75)
    with pytest.raises(KeyError):
        vcm_crossings.window("nowhere")


def test_kick_limit_follows_the_crossing_temperature():
    assert vcm_crossings.kick_limit("ss_cold_3v0") == 1.796
    assert vcm_crossings.kick_limit("ss_hot_bcs") == 1.721
    assert vcm_crossings.kick_limit("ff_hot_3v6") is None
    assert vcm_crossings.kick_limit("tt") is None


def test_a_run_without_its_files_fails(tmp_path):
    for bench in ("vcm_dc", "vcm_kick"):
        with pytest.raises(KickError, match="missing"):
            vcm_crossings.post_figures(bench, tmp_path)


def test_kick_deck_takes_the_bias_currents():
    deck = "x\n.param ivr = 0.25u\n.param ivx = 0.25u\n"
    changed = vcm_crossings.with_currents(deck, {"ivr": 1.885e-7, "ivx": 1.884e-7})
    assert ".param ivr = 1.885e-07" in changed and ".param ivx = 1.884e-07" in changed
    with pytest.raises(ValueError, match="no line"):
        vcm_crossings.with_currents("x\n.param ivr = 0.3u\n", {"ivr": 1e-7})
