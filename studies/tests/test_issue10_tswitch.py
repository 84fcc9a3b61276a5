# tswitch study readers and pickers

import json
import math
import sys
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(STUDIES))
import issue10_tswitch as study  # noqa: E402
from issue10_tswitch import StudyError  # noqa: E402

NAMES = ["inj_fc", "inj_pct_fs"]
SPEC = """
[modulator]
sensor_c0_pf = 1.0
cp_mid_pf = 2.0
full_scale = 0.5
"""


def sizing(path, capacitors):
    path.write_text(json.dumps({"caps": {"capacitors": capacitors}}))
    return path


@pytest.fixture
def files(tmp_path):
    spec = tmp_path / "cdc.toml"
    spec.write_text(SPEC)
    return tmp_path, spec


# figures printed by ngspice
def test_figures_are_read():
    text = "dmid_before = 1e-10\ninj_fc = -0.615881\ninj_pct_fs = -0.0373261\n"
    assert study.read_figures(text, NAMES) == {"inj_fc": -0.615881, "inj_pct_fs": -0.0373261}


def test_last_value_of_a_figure_wins():
    assert study.read_figures("inj_fc = 1\ninj_fc = 2\ninj_pct_fs = 0\n", NAMES)["inj_fc"] == 2.0


@pytest.mark.parametrize("text", [
    "inj_fc = -0.6\n",
    "inj_fc = -0.6\ninj_pct_fs = \n",
    "inj_fc = -0.6\ninj_pct_fs = abc\n",
    "inj_fc = -0.6\ninj_pct_fs = nan\n",
    "inj_fc = -0.6\ninj_pct_fs = inf\n",
    "",
])
def test_missing_or_garbled_figure_fails(text):
    print(f"text {text!r}")
    with pytest.raises(StudyError):
        study.read_figures(text, NAMES)


@pytest.mark.parametrize("line", [
    "Error: measure  dmid_after  find(AT) : out of interval",
    "doAnalyses: TRAN:  Timestep too small; time = 9.95e-08",
    "tran simulation(s) aborted",
])
def test_ngspice_error_fails_even_with_figures(line):
    with pytest.raises(StudyError):
        study.read_figures(f"inj_fc = -0.6\n{line}\ninj_pct_fs = -0.03\n", NAMES)


# reset waveforms
def test_waveform_is_read(tmp_path):
    path = tmp_path / "reset.dat"
    path.write_text(" 0 1.65\n 1e-9 1.6\n\n")
    assert study.read_waveform(path) == [(0.0, 1.65), (1e-9, 1.6)]


@pytest.mark.parametrize("text", ["", "0 1.65\n", "0 1.65\n1e-9\n", "0 1.65\n1e-9 x\n", "0 1.65\n1e-9 nan\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "reset.dat"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StudyError):
        study.read_waveform(tmp_path / "reset.dat")


def test_settling_time_of_an_exponential():
    tau, step = 100e-9, 1.65
    rows = [(k * 1e-9, step * math.exp(-k * 1e-9 / tau)) for k in range(3501)]
    expected = tau * math.log(step / study.TARGET)
    print(f"expected {expected:.4g} s, got {study.settling_time(rows):.4g} s")
    assert abs(study.settling_time(rows) - expected) <= 1e-9


def test_settling_time_of_either_sign():
    rows = [(0.0, -1.0), (1e-9, -2e-6), (2e-9, -0.5e-6), (3e-9, 0.2e-6)]
    assert study.settling_time(rows) == 1e-9


def test_unsettled_waveform_never_settles():
    rows = [(0.0, 1.0), (1e-9, 1.1e-6)]
    assert study.settling_time(rows) == math.inf


def test_settled_waveform_settles_at_once():
    assert study.settling_time([(0.0, 1e-7), (1e-9, 1e-7)]) == 0.0


# picks
@pytest.mark.parametrize("values", [[0.03, -0.05, 0.01], [0.01, -0.05, 0.03], [-0.05, 0.03, 0.01]])
def test_worst_keeps_the_sign_in_any_order(values):
    assert study.worst(values) == -0.05


@pytest.mark.parametrize("values", [[0.05, -0.03], [-0.03, 0.05]])
def test_worst_positive_in_both_orders(values):
    assert study.worst(values) == 0.05


@pytest.mark.parametrize("values", [[], [0.01, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(StudyError):
        study.worst(values)


def test_highest_level_in_log():
    levels = [1.5, 1.6, 1.7]
    values = [1e-8, 1e-7, 1e-5]
    assert study.highest_level(levels, values, 1e-6) == pytest.approx(1.65)


def test_highest_level_just_past_the_limit():
    levels = [1.5, 1.6, 1.7]
    values = [1e-8, 0.999e-6, 1.001e-6]
    assert 1.6 < study.highest_level(levels, values, 1e-6) < 1.7


def test_highest_level_on_the_limit_passes():
    levels = [1.5, 1.6, 1.7]
    assert study.highest_level(levels, [1e-8, 1e-6, 1e-5], 1e-6) == pytest.approx(1.6)


def test_highest_level_in_linear_time():
    levels = [1.5, 1.6, 1.7]
    times = [1.0e-6, 1.5e-6, 2.0e-6]
    assert study.highest_level(levels, times, 1.75e-6, "linear") == pytest.approx(1.65)


def test_highest_level_before_a_run_that_never_settles():
    assert study.highest_level([1.5, 1.6], [1e-6, math.inf], 1.75e-6, "linear") == 1.5


@pytest.mark.parametrize("values, where", [([1e-8, 1e-7, 1e-7], "above 1.700 V"), ([1e-5, 1e-5, 1e-5], "below 1.500 V")])
def test_limit_outside_the_sweep_is_named(values, where):
    with pytest.raises(study.OutsideSweep, match=where):
        study.highest_level([1.5, 1.6, 1.7], values, 1e-6)
    assert study.level_text([1.5, 1.6, 1.7], values, 1e-6, "log") == where


@pytest.mark.parametrize("levels, values", [
    ([1.5, 1.6, 1.7], [1e-8, 1e-5, 1e-8]),
    ([1.5, 1.6, 1.7], [1e-5, 1e-8, 1e-8]),
    ([1.7, 1.6, 1.5], [1e-8, 1e-7, 1e-5]),
    ([1.5, 1.6], [1e-8]),
])
def test_unordered_sweep_fails(levels, values):
    with pytest.raises(StudyError) as raised:
        study.highest_level(levels, values, 1e-6)
    assert not isinstance(raised.value, study.OutsideSweep)


# inputs
def test_capacitors_are_read(files):
    folder, spec = files
    path = sizing(folder / "sizing.json", [{"name": "c_int1", "pf": 10.0}, {"name": "c_cds", "pf": 4.5}])
    capacitors = study.load_capacitors(path, spec)
    assert capacitors["c_cds"] == pytest.approx(4.5e-12)
    assert capacitors["c0"] == pytest.approx(1e-12)
    assert capacitors["cp_mid"] == pytest.approx(2e-12)
    assert capacitors["full_scale"] == 0.5


@pytest.mark.parametrize("capacitors", [
    [],
    [{"name": "c_cds", "pf": 4.5}, {"name": "c_cds", "pf": 3.0}],
    [{"name": "c_cds"}],
    [{"name": "c_cds", "pf": -4.5}],
    [{"name": "c_cds", "pf": "4.5"}],
    [{"name": "c_cds", "pf": True}],
])
def test_bad_sizing_fails(files, capacitors):
    folder, spec = files
    with pytest.raises(StudyError):
        study.load_capacitors(sizing(folder / "sizing.json", capacitors), spec)


def test_garbled_sizing_fails(files):
    folder, spec = files
    path = folder / "sizing.json"
    path.write_text('{"caps": {"capacitors": [')
    with pytest.raises(StudyError):
        study.load_capacitors(path, spec)


def test_missing_files_fail(files):
    folder, spec = files
    path = sizing(folder / "sizing.json", [{"name": "c_cds", "pf": 4.5}])
    with pytest.raises(StudyError):
        study.load_capacitors(folder / "absent.json", spec)
    with pytest.raises(StudyError):
        study.load_capacitors(path, folder / "absent.toml")


def test_spec_without_the_sensor_fails(files):
    folder, spec = files
    spec.write_text(SPEC.replace("sensor_c0_pf = 1.0\n", ""))
    with pytest.raises(StudyError):
        study.load_capacitors(sizing(folder / "sizing.json", [{"name": "c_cds", "pf": 4.5}]), spec)


# netlists
def test_coupling_is_dropped_in_either_order():
    netlist = "X0 t A DMID VSS sg13_hv_nmos\nCw1 A DMID 1e-16\nCw14 DMID t 6.7e-16\nCw15 t dmid 1e-17\n"
    kept = study.without_coupling(netlist, "DMID", "t")
    assert "Cw14" not in kept and "Cw15" not in kept
    assert "Cw1 A DMID" in kept and "X0 t A DMID" in kept


def test_absent_coupling_fails():
    with pytest.raises(StudyError):
        study.without_coupling("Cw1 A DMID 1e-16\n", "DMID", "t")


@pytest.mark.parametrize("mn1, ratio, expected", [(0.6, 0.7, 0.42), (0.43, 0.7, 0.3), (0.3, 0.7, 0.3), (0.61, 0.7, 0.425)])
def test_dummy_width_on_the_grid(mn1, ratio, expected):
    assert study.dummy_width(mn1, ratio) == pytest.approx(expected)


def test_cell_repeats_mn1_fingers_in_mn2():
    text = study.cell(0.6, 2, 0.42)
    assert "XMN2 T A VCMR VSS sg13_hv_nmos w=1.2u l=0.45u ng=2" in text
    assert "XMND DMID AB DMID VSS sg13_hv_nmos w=0.42u" in text
