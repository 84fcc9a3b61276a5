# Comparator benches against behavioural stand-ins of known offset, delay and supply current

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
VDD = 3.3

# The stand-in tracks the sign of INP - INN - vos on node m while STB is high (1 ns time constant)
# and holds it while STB is low, then shows it on Y after an ideal delay line. Its only supply
# current is Rdd. YN falls through a second line of its own delay. Every comparison is bracketed, because ngspice binds ? : ahead of > and -.
STAND_IN = """
.subckt cmp INP INN STB Y YN VDD VSS
Bm 0 m i = ((v(stb) > (v(vdd) / 2)) ? 1 : 0) * 1m * ((((v(inp) - v(inn) - {vos}) > 0) ? v(vdd) : 0) - v(m))
Cm m 0 1p
Rm m 0 1T
Bbuffer buffer 0 v = v(m)
Rsource buffer d 50
Tline d 0 e 0 z0=50 td={delay}
Rload e 0 50
Rsource2 buffer d2 50
Tline2 d2 0 e2 0 z0=50 td={delay2}
Rload2 e2 0 50
By y 0 v = ({stuck} > 0.5) ? 0 : (v(vdd) / 2 * (1 + tanh((2 * v(e) - v(vdd) / 2) * 40)))
Byn yn 0 v = ({stuck} > 0.5) ? v(vdd) : (v(vdd) / 2 * (1 - tanh((2 * v(e2) - v(vdd) / 2) * 40)))
Bln ln 0 v = (v(stb) > (v(vdd) / 2)) ? (v(vdd) - v(m)) : v(vdd)
Blp lp 0 v = (v(stb) > (v(vdd) / 2)) ? v(m) : v(vdd)
Rdd VDD VSS {rdd}
.ends cmp
"""


def run(tmp_path, deck, vos=0.0, delay=2e-9, rdd=1e9, stuck=0, delay2=None):
    """Run a bench deck on the stand-in and return its figures and any errors."""
    body = [line for line in (BENCHES / deck).read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    delay2 = delay if delay2 is None else delay2
    lines = [f"{deck} against a stand-in", f".param vdd={VDD} vos={vos} delay={delay} delay2={delay2} rdd={rdd}"]
    lines += [f".param stuck={stuck}"]
    lines += [STAND_IN, *body, ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    print(f"running {deck} with vos {vos} V, delay {delay} s, rdd {rdd} ohm, stuck {stuck}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(done.stdout[-1200:])
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    errors = re.findall(r"(?im)^\s*error\b.*$", done.stdout + done.stderr)
    errors += [f"exit code {done.returncode}"] * (done.returncode != 0)
    return figures, errors


@pytest.mark.parametrize("vos", [-0.0421, 0.0, 0.1234, 0.2995])
def test_offset_finds_a_known_threshold(tmp_path, vos):
    figures, errors = run(tmp_path, "cmp_offset.sp", vos=vos)
    assert not errors, errors
    assert figures["bracketed"] == 1
    assert abs(figures["offset_mv"] - vos * 1e3) <= figures["resolution_uv"] * 1e-3


@pytest.mark.parametrize("vos", [0.31, -0.31])
def test_offset_beyond_the_search_gives_no_figure(tmp_path, vos):
    figures, errors = run(tmp_path, "cmp_offset.sp", vos=vos)
    assert not errors, errors
    assert figures["bracketed"] == 0
    assert "offset_mv" not in figures


@pytest.mark.parametrize("delay", [2e-9, 15e-9])
def test_decision_time_and_clocked_current(tmp_path, delay):
    figures, errors = run(tmp_path, "cmp_decide.sp", vos=0.02, delay=delay, rdd=1e9)
    assert not errors, errors
    assert abs(figures["offset_mv"] - 20.0) < 0.3
    assert figures["states_right"] == 4

    # STB crosses VDD/2 as m starts; m reaches VDD/2 after ln 2 time constants, then the line's delay
    expected = delay * 1e9 + 0.693
    assert abs(figures["decision_ns"] - expected) < 0.15, figures["decision_ns"]
    assert figures["decision_ns"] == max(figures["decision_y_ns"], figures["decision_yn_ns"])
    assert abs(figures["idd_ua"] - VDD / 1e9 * 1e6) < 1e-6


@pytest.mark.parametrize("delays", [(3e-9, 8e-9), (8e-9, 3e-9)])
def test_decision_time_is_the_slower_output(tmp_path, delays):
    figures, errors = run(tmp_path, "cmp_decide.sp", delay=delays[0], delay2=delays[1])
    assert not errors, errors
    assert abs(figures["decision_y_ns"] - (delays[0] * 1e9 + 0.693)) < 0.15
    assert abs(figures["decision_yn_ns"] - (delays[1] * 1e9 + 0.693)) < 0.15
    assert abs(figures["decision_ns"] - (8.693)) < 0.15


def test_a_comparator_that_never_decides_gives_no_decision_time(tmp_path):
    figures, errors = run(tmp_path, "cmp_decide.sp", stuck=1)
    assert "decision_ns" not in figures
    assert "offset_mv" not in figures


@pytest.mark.parametrize("rdd", [1e9, 2.5e11])
def test_leakage_reads_a_known_supply_current(tmp_path, rdd):
    figures, errors = run(tmp_path, "cmp_leak.sp", vos=0.0, rdd=rdd)
    assert not errors, errors
    assert figures["held"] == 1
    for name in ["leak_low_pa", "leak_high_pa"]:
        assert abs(figures[name] - VDD / rdd * 1e12) < 1e-3 * VDD / rdd * 1e12, name
    assert abs(figures["idd_ua"] - VDD / rdd * 1e6) < 1e-3 * VDD / rdd * 1e6


def test_leakage_of_a_cell_that_does_not_latch_gives_no_figure(tmp_path):
    figures, errors = run(tmp_path, "cmp_leak.sp", stuck=1)
    assert figures["held"] == 0
    assert "leak_low_pa" not in figures and "leak_high_pa" not in figures
