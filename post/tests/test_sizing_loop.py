# skold's sizing loop against the behavioural loop

import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from skold_post import dsm

ROOT = Path(__file__).resolve().parents[2]
SKOLD = ROOT / "target" / "release" / "skold"


@pytest.fixture(scope="module")
def rust_swing():
    if not SKOLD.exists():
        pytest.fail(f"{SKOLD} is missing: run make tool first")
    result = subprocess.run([str(SKOLD), "swing"], capture_output=True, text=True, check=True)
    return json.loads(result.stdout)


def test_dc_swing_equals_the_behavioural_loop(rust_swing):
    dc = rust_swing["dc"]
    steps = (dc["inputs"] - 1) // 2
    xs = [dsm.FULL_SCALE * (k - steps) / steps for k in range(2 * steps + 1)]
    print(f"swing over {len(xs)} DC inputs at {dc['cycles']} cycles, in Python")
    u1, u2 = dsm.swing(1.0, 1.0, 1.0, xs, dc["cycles"])
    print(f"Python |u1| {u1!r} |u2| {u2!r}; skold {dc['u1_max']!r} {dc['u2_max']!r}")
    assert u1 == dc["u1_max"]
    assert u2 == dc["u2_max"]


def test_sine_swing_equals_the_behavioural_loop(rust_swing):
    sine = rust_swing["sine"]
    top1 = top2 = 0.0
    for divider in (1.0, 4.0):
        period = 2.0 * 256 * divider
        tone = np.array([dsm.FULL_SCALE * math.sin(2.0 * math.pi * n / period) for n in range(sine["cycles"])])
        run = dsm.simulate(tone, 1.0, 1.0, 1.0)
        top1, top2 = max(top1, run.u1_max), max(top2, run.u2_max)
    print(f"Python |u1| {top1!r} |u2| {top2!r}; skold {sine['u1_max']!r} {sine['u2_max']!r}")
    assert top1 == pytest.approx(sine["u1_max"], rel=1e-12)
    assert top2 == pytest.approx(sine["u2_max"], rel=1e-12)


def test_quantisation_term_of_the_budget_is_the_loops():
    from skold_post import reference, spectrum

    budget_path = ROOT / "build" / "noise.json"
    if not budget_path.exists():
        pytest.fail(f"{budget_path} is missing: run make noise first")
    budget = json.loads(budget_path.read_text())
    terms = [t for corner in budget["corners"] for t in corner["terms"] if t["name"] == "quantisation"]
    assert terms, "the budget holds no quantisation term"
    run, _, tone = reference.ideal_run(-60.0)
    loop = spectrum.measure(run.bits, tone_bin=tone).noise_power
    for term in terms:
        print(f"budget {term['x2']:.4g} against the loop's {loop:.4g} at -60 dBFS")
        assert 10 * math.log10(term["x2"] / loop) == pytest.approx(0.0, abs=0.2)
