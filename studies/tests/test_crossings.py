# Crossing runner: corner lines, figure reader and one run against signoff

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(STUDIES))
import crossings  # noqa: E402

ASSEMBLED = """* run at tt, 3.3 V, 27 C, res typ, cap typ
.lib /models/cornerMOSlv.lib mos_tt
.lib /models/cornerMOShv.lib mos_tt
.lib /models/cornerRES.lib res_typ
.lib /models/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=3.3
.param vcmr=1.5
.include cells.spice
Vdd vdd 0 {vdd}
"""


# corner lines
def test_retarget_swaps_every_corner_line():
    deck = crossings.retarget(ASSEMBLED, "ss_cold_3v0")
    assert "mos_tt" not in deck and "res_typ" not in deck and ".temp 27" not in deck
    assert ".lib" in deck and "cornerMOShv.lib mos_ss" in deck
    assert ".temp -40\n" in deck and ".param vdd=3.0\n" in deck and "res_wcs" in deck
    assert ".param vcmr=1.5" in deck and "Vdd vdd 0 {vdd}" in deck
    assert deck.count(".param vdd") == 1


@pytest.mark.parametrize("name", sorted(crossings.CROSSINGS))
def test_every_crossing_leaves_the_locked_corners(name):
    process, temp, vdd, passives = crossings.CROSSINGS[name]
    assert (process, temp, vdd, passives) not in crossings.LOCKED.values()
    lines = crossings.header(name)
    assert f".temp {temp}" in lines and f".param vdd={vdd}" in lines


@pytest.mark.parametrize("missing", [".temp 27", ".param vdd=3.3", ".lib /models/cornerMOShv.lib mos_tt"])
def test_deck_without_a_corner_line_is_refused(missing):
    with pytest.raises(ValueError):
        crossings.retarget(ASSEMBLED.replace(missing + "\n", ""), "ff_hot_3v0")


def test_unknown_crossing_is_refused():
    with pytest.raises(KeyError):
        crossings.header("nokit_hot")


# figure reader
def test_figures_read_meas_and_echo_lines():
    log = "Doing analysis\ngain_db             =  6.725605e+01\nout_dc_v = 1.49956\ndelay = 2.5e-09 targ= 3e-09 trig= 5e-10\n"
    assert crossings.figures(log) == {"gain_db": 67.25605, "out_dc_v": 1.49956, "delay": 2.5e-09}


@pytest.mark.parametrize(
    "log",
    ["", "Doing analysis at TEMP = 85\n", "Error: no such vector\ngain_db = 1\n", "gain_db = failed\n"],
)
def test_failed_or_empty_runs_are_refused(log):
    with pytest.raises(ValueError):
        crossings.figures(log)


# second simulation: a deck retargeted to ss_hot gives signoff's own ss_hot figure
def test_retargeted_deck_matches_signoff_at_a_locked_corner(tmp_path):
    root = crossings.ROOT
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the PATH")
    if not (root / "build" / "gds" / "ota1.gds").is_file():
        pytest.fail("build/gds/ota1.gds is missing: run make views first")
    sources = crossings.assemble("ota_gain", root)
    assert list(sources) == [""]
    ours = crossings.run("ota_gain", "ss_hot", sources[""], tmp_path)
    result = subprocess.run(
        ["signoff", "sim", crossings.CONFIG, "ota_gain", "--corner", "ss_hot"],
        cwd=root, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    theirs = crossings.figures((root / "build/signoff/cdc.sim.ota_gain/spec/ota_gain/ss_hot/run.log").read_text())
    assert ours["gain_db"] == pytest.approx(theirs["gain_db"], abs=1e-3)
    assert ours["ugbw_hz"] == pytest.approx(theirs["ugbw_hz"], rel=1e-4)


# run folders
def test_samples_are_left_out_and_at_parameters_kept(tmp_path, monkeypatch):
    runs = tmp_path / "build" / "signoff" / "cdc.sim.bench" / "spec" / "bench"
    for name in ("tt", "tt_sample_1", "tt_sample_50", "tt_vcmr_1.5", "ss_hot"):
        (runs / name).mkdir(parents=True)
        (runs / name / "run.sp").write_text("* deck\n")

    class Done:
        returncode = 0
        stdout = stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done())
    folders = crossings.assemble("bench", tmp_path)
    assert sorted(folders) == ["", "vcmr_1.5"]


def test_a_bench_that_signoff_did_not_assemble_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(RuntimeError):
        crossings.assemble("bench", tmp_path)
