# logic crossing study: reading, bars and the worst condition

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import logic_crossings as study  # noqa: E402

CLKGEN = ["nonoverlap_ns", "order", "delay_ns", "phase_ns", "ad_fall_ns", "rst_hold", "idd_ua"]


def figures(**changes):
    base = {"nonoverlap_ns": 50, "order": 1, "delay_ns": 66, "phase_ns": 3600, "ad_fall_ns": 1.5, "rst_hold": 1, "idd_ua": 0.9}
    return {**base, **changes}


def test_reads_every_figure_and_refuses_a_missing_or_garbled_one():
    text = "\n".join(f"{name} = {value}" for name, value in figures().items())
    print("reading a whole log")
    assert study.read_figures(text, CLKGEN) == figures()
    with pytest.raises(study.StudyError, match="no idd_ua"):
        study.read_figures(text.replace("idd_ua = 0.9", ""), CLKGEN)
    with pytest.raises(study.StudyError, match="order reads 'nan1'"):
        study.read_figures(text.replace("order = 1", "order = nan1"), CLKGEN)
    with pytest.raises(study.StudyError, match="no order"):
        study.read_figures(text.replace("order = 1", "order = "), CLKGEN)


def test_a_figure_just_past_its_bar_is_a_miss():
    assert study.misses("clkgen", figures()) == []
    assert study.misses("clkgen", figures(nonoverlap_ns=19.99)) == ["nonoverlap_ns 19.99 < 20"]
    assert study.misses("clkgen", figures(ad_fall_ns=2.01)) == ["ad_fall_ns 2.01 > 2"]
    assert study.misses("clkgen", figures(order=0)) == ["order 0 < 1"]


@pytest.mark.parametrize("order", [["ss_hot", "ff_cold"], ["ff_cold", "ss_hot"]])
def test_the_worst_condition_in_either_order(order):
    values = {"ss_hot": figures(phase_ns=3585, delay_ns=120), "ff_cold": figures(phase_ns=3760, delay_ns=66)}
    runs = {name: values[name] for name in order}
    worst = study.worst("clkgen", runs)
    assert worst["phase_ns"] == "ss_hot"
    assert worst["delay_ns"] == "ff_cold"
