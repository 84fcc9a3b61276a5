# tswitch dummy study: the ratio picker and its readers

import math
import sys
from pathlib import Path

import pytest

STUDIES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(STUDIES))
import tswitch_dummy as study  # noqa: E402
from issue10_tswitch import StudyError  # noqa: E402


def through(null, slope=0.16, limits=study.LIMITS):
    """Injection at the two limits of a line with the given null and slope in %FS per unit ratio."""
    return tuple(slope * (ratio - null) for ratio in limits)


# the ratio picker
def test_parallel_lines_meet_halfway():
    points = {"a": through(0.8125), "b": through(0.6875)}
    ratio, residual = study.best_ratio(points)
    assert ratio == pytest.approx(0.75)
    assert residual == pytest.approx(0.01)


@pytest.mark.parametrize("order", [["steep", "flat"], ["flat", "steep"]])
def test_unequal_slopes_in_both_orders(order):
    # the steep line pulls the answer towards its null: 0.1 (r - 0.6) = 0.02 (0.9 - r) at r = 0.65
    lines = {"steep": through(0.6, 0.1), "flat": through(0.9, 0.02)}
    ratio, residual = study.best_ratio({name: lines[name] for name in order})
    print(f"{order}: {ratio:.4f}, {residual:.4f}")
    assert ratio == pytest.approx(0.65)
    assert residual == pytest.approx(0.005)


@pytest.mark.parametrize("order", [["low", "high", "middle"], ["middle", "high", "low"], ["high", "low", "middle"]])
def test_worst_pair_decides_in_any_order(order):
    lines = {"low": through(0.6), "high": through(0.8), "middle": through(0.72)}
    ratio, residual = study.best_ratio({name: lines[name] for name in order})
    assert ratio == pytest.approx(0.7)
    assert residual == pytest.approx(0.016)


def test_one_line_is_nulled():
    ratio, residual = study.best_ratio({"only": through(0.68)})
    assert ratio == pytest.approx(0.68)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_flat_lines_tie_to_the_least_ratio():
    ratio, residual = study.best_ratio({"flat": (0.01, 0.01)})
    assert ratio == 0.5
    assert residual == pytest.approx(0.01)


@pytest.mark.parametrize("null, accepted", [(0.499, False), (0.501, True), (0.999, True), (1.001, False)])
def test_null_just_past_a_limit_is_refused(null, accepted):
    points = {"a": through(null), "b": through(null, 0.05)}
    if accepted:
        ratio, _ = study.best_ratio(points)
        assert ratio == pytest.approx(null)
    else:
        with pytest.raises(StudyError, match="null lies"):
            study.best_ratio(points)


@pytest.mark.parametrize("points", [
    {},
    {"a": (0.01,)},
    {"a": (0.01, 0.02, 0.03)},
    {"a": (0.01, math.nan)},
    {"a": (0.01, math.inf)},
    {"a": (0.01, "0.02")},
    {"a": (0.01, True)},
])
def test_garbled_points_fail(points):
    with pytest.raises(StudyError):
        study.best_ratio(points)


def test_limits_must_rise():
    with pytest.raises(StudyError):
        study.best_ratio({"a": through(0.7)}, limits=(1.0, 0.5))


def test_null_ratio_of_one_point():
    assert study.null_ratio(through(0.68)) == pytest.approx(0.68)
    assert math.isnan(study.null_ratio((0.01, 0.01)))


# the spec and the sizing
SPEC = 'load = "dmid"\ndummy_ratio = 0.68\n\n[[switch]]\nname = "s_fb"\n'


def test_ratio_is_set_in_the_spec():
    text = study.with_ratio(SPEC, 0.5)
    assert "dummy_ratio = 0.5\n" in text
    assert text.replace("0.5", "0.68") == SPEC


@pytest.mark.parametrize("text", ['load = "dmid"\n', SPEC + "dummy_ratio = 0.7\n"])
def test_spec_without_one_ratio_fails(text):
    with pytest.raises(StudyError):
        study.with_ratio(text, 0.5)


def tswitch_cell(devices):
    return {"switches": {"cells": [{"name": "tswitch", "kind": "tswitch", "devices": devices}]}}


def test_widths_are_read_from_the_sizing():
    devices = {"nmos": {"w_um": 0.9, "fingers": 1}, "dummy": {"w_um": 1.22, "fingers": 2}}
    assert study.dummy_of(tswitch_cell(devices)) == (0.9, 0.61)


@pytest.mark.parametrize("sizing", [
    {},
    tswitch_cell({"nmos": {"w_um": 0.9, "fingers": 1}}),
    tswitch_cell({"nmos": {"w_um": 0.9, "fingers": 0}, "dummy": {"w_um": 0.61, "fingers": 1}}),
    tswitch_cell({"nmos": {"w_um": 0.9, "fingers": 1}, "dummy": {"w_um": "0.61", "fingers": 1}}),
    tswitch_cell({"nmos": {"w_um": -0.9, "fingers": 1}, "dummy": {"w_um": 0.61, "fingers": 1}}),
])
def test_incomplete_sizing_fails(sizing):
    with pytest.raises(StudyError):
        study.dummy_of(sizing)


# extracted netlists
NETLIST = """* tswitch, extracted by Magic
.subckt tswitch DMID VCMR A AB VDD VSS
X3 t A DMID VSS sg13_hv_nmos w=0.9u l=0.45u
Cw1 A DMID 3.249e-17
Cw12 DMID t 8.498e-17
Cw13 t dmid 1e-18
.ends tswitch
"""


def test_coupling_sums_both_orders_of_the_nets():
    assert study.coupling(NETLIST, "DMID", "t") == pytest.approx(8.598e-17)
    assert study.coupling(NETLIST, "t", "DMID") == pytest.approx(8.598e-17)


def test_absent_coupling_between_present_nets_is_zero():
    assert study.coupling(NETLIST, "VCMR", "t") == 0.0


@pytest.mark.parametrize("netlist, nets", [
    (NETLIST, ("DMID", "T2")),
    ("", ("DMID", "t")),
    (NETLIST.replace("8.498e-17", "8.5f"), ("DMID", "t")),
    (NETLIST.replace("8.498e-17", "nan"), ("DMID", "t")),
    (NETLIST.replace("8.498e-17", "-8.498e-17"), ("DMID", "t")),
])
def test_missing_net_or_garbled_value_fails(netlist, nets):
    with pytest.raises(StudyError):
        study.coupling(netlist, *nets)
