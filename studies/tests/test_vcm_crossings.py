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
    assert vcm_crossings.window("ss_cold_3v6") == (1.2, 1.68)
    assert vcm_crossings.window("ff_hot_3v0") == (1.2, 1.49)
    assert vcm_crossings.window("ss_hot") == (1.2, 1.49)
    # a temperature between the two limits takes the lower
    assert vcm_crossings.window("tt") == (1.2, 1.49)
    with pytest.raises(KeyError):
        vcm_crossings.window("nowhere")


def test_kick_limit_follows_the_crossing_temperature():
    assert vcm_crossings.kick_limit("ss_cold_3v0") == 1.796
    assert vcm_crossings.kick_limit("ff_hot_3v6") == 1.721
    assert vcm_crossings.kick_limit("tt") == 1.721


def test_a_run_without_its_files_fails(tmp_path):
    for bench in ("vcm_dc", "vcm_kick"):
        with pytest.raises(KickError, match="missing"):
            vcm_crossings.post_figures(bench, tmp_path)
