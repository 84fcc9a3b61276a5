# bias crossing study: decks, readers and table

import sys
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(STUDIES))
import bias_crossings as study  # noqa: E402
from bias_crossings import StudyError  # noqa: E402


def test_header_names_the_crossings_models_and_conditions():
    text = study.header("ss_m40_3v0")
    assert "cornerMOShv.lib mos_ss\n" in text
    assert "cornerRES.lib res_wcs\n" in text
    assert ".temp -40\n" in text and ".param vdd=3.0\n" in text
    assert "res_bcs" in study.header("ss_hot_bcs") and "res_wcs" in study.header("ff_cold_wcs")
    with pytest.raises(KeyError):
        study.header("ss_cold")


def test_deck_puts_the_header_and_cells_after_the_title():
    deck = study.deck("bias_out", "ff_85_3v6", [Path("/x/bias.spice")])
    lines = deck.splitlines()
    assert lines[0] == "bias output currents into their loads"
    assert lines[1] == "* ff_85_3v6"
    assert ".include /x/bias.spice" in lines
    assert "$ROOT" not in deck and f".include {study.ROOT}/build/benches/bias_loads.inc" in deck


def test_figures_are_read_and_errors_fail():
    assert study.figures("x = 1\n  ibn1_err_pct = -2.5e-1\nNo. of Data Rows : 1\n") == {"x": 1.0, "ibn1_err_pct": -0.25}
    with pytest.raises(StudyError, match="ngspice reported"):
        study.figures("x = 1\nError: no such vector\n")
    with pytest.raises(StudyError, match="holds no number"):
        study.figures("start_us = 1.2.3\n")


def test_table_takes_every_column_and_fails_on_a_missing_one():
    results = {(bench, "tt"): {name: 1.0 for b, name in study.COLUMNS if b == bench} for bench in study.BENCHES}
    text = study.table(results, ["tt"])
    assert text.splitlines()[2].startswith("| tt (tt, 27 °C, 3.3 V, rppd typ) | 1 |")
    del results[("bias_start", "tt")]["start_us"]
    with pytest.raises(StudyError, match="bias_start printed no start_us"):
        study.table(results, ["tt"])


def test_the_study_refuses_an_unknown_condition_and_missing_cells(monkeypatch, tmp_path, capsys):
    assert study.main(["--conditions", "ss_cold"]) == 1
    assert "unknown conditions ss_cold" in capsys.readouterr().err
    monkeypatch.setattr(study, "EXTRACTED", tmp_path)
    assert study.main(["--conditions", "tt"]) == 1
    assert "run signoff extract" in capsys.readouterr().err
