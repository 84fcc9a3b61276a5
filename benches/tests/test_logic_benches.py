# clkgen and edrv benches against stand-ins with known edges

import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
ROOT = BENCHES.parent
PERIOD = 7.8125e-6
RAMP = 1e-9
LOADS = (
    ".param c_a=60f c_an=60f c_ad=60f c_adn=60f c_b=60f c_bn=60f c_bd=60f c_bdn=60f c_stb=70f\n"
    ".param c_upb=50f c_down=50f c_electrode=2p\n"
)


def pwl(start, edges, vdd):
    """A PWL source text from a start level (0 or 1) and the times at which it toggles."""
    points = [(0.0, start)]
    level = start
    for time in sorted(edges):
        points.append((time, level))
        level = 1 - level
        points.append((time + RAMP, level))
    return "pwl(" + " ".join(f"{t:.6e} {v * vdd:g}" for t, v in points) + ")"


def run(tmp_path, deck, cell, vdd=3.3):
    body = [line for line in (BENCHES / deck).read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    include = ".include $ROOT/build/benches/logic_loads.inc"
    assert include in body, "the deck no longer reads the sized loads"
    body = [LOADS if line == include else line for line in body]
    lines = [f"{deck} against a stand-in"] + [f".param vdd={vdd}"] * (vdd is not None)
    lines += [cell, *body, ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    print(done.stdout[-1200:])
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    errors = re.findall(r"(?im)^\s*error\b.*$", done.stdout + done.stderr)
    errors += [f"exit code {done.returncode}"] * (done.returncode != 0)
    return figures, errors


def clkgen_stand_in(edges, vdd=3.3, stb_during_rst=False, resistor=3.3e6):
    """A clkgen whose outputs are sources with the given toggle times; VDD feeds one resistor."""
    lines = [".subckt clkgen CLK RST A AN B BN AD ADN BD BDN STB VDD VSS", f"Rload VDD VSS {resistor:g}"]
    for name, (start, toggles) in edges.items():
        lines.append(f"V{name} {name} 0 {pwl(start, toggles, vdd)}")
    for name in ["AN", "ADN", "BN", "BDN"]:
        lines.append(f"R{name} {name} 0 1k")
    stb_start, stb_toggles = edges["B"]
    if not stb_during_rst:
        stb_toggles = [t for t in stb_toggles if t > 0.6 * PERIOD]
        stb_start = 0
    lines.append(f"VSTB STB 0 {pwl(stb_start, stb_toggles, vdd)}")
    lines.append(".ends clkgen")
    return "\n".join(lines)


def clkgen_edges(a_up=200e-9, a_down=5e-9, b_up=200e-9, b_down=5e-9, delay_a=60e-9, delay_b=60e-9):
    """Edges around the bench's clock: CLK rises at 0.5 and 1.5 periods and falls at 1."""
    a = [0.5 * PERIOD + a_up, PERIOD + a_down, 1.5 * PERIOD + a_up]
    b = [0.5 * PERIOD + b_down, PERIOD + b_up, 1.5 * PERIOD + b_down]
    return {
        "A": (0, a),
        "AD": (0, [t + delay_a for t in a]),
        "B": (1, b),
        "BD": (1, [t + delay_b for t in b]),
    }


def expected_clkgen(edges):
    mid = RAMP / 2
    (_, a), (_, ad), (_, b), (_, bd) = edges["A"], edges["AD"], edges["B"], edges["BD"]
    gap_ab = min(b[1], bd[1]) - max(a[1], ad[1])
    gap_ba = min(a[2], ad[2]) - max(b[2], bd[2])
    delay = min(ad[1] - a[1], ad[2] - a[2], bd[1] - b[1], bd[2] - b[2])
    phase = min(a[1] - a[0], ad[1] - ad[0], b[2] - b[1], bd[2] - bd[1])
    del mid
    return {"nonoverlap_ns": min(gap_ab, gap_ba) * 1e9, "delay_ns": delay * 1e9, "phase_ns": phase * 1e9}


@pytest.mark.parametrize("b_up, a_up", [(200e-9, 300e-9), (300e-9, 200e-9)])
def test_clkgen_figures_take_the_lesser_change(tmp_path, b_up, a_up):
    edges = clkgen_edges(a_up=a_up, b_up=b_up)
    figures, errors = run(tmp_path, "clkgen.sp", clkgen_stand_in(edges))
    assert not errors
    expected = expected_clkgen(edges)
    print(f"expected {expected}")
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.02)
    assert figures["order"] == 1 and figures["rst_hold"] == 1
    assert figures["ad_fall_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("delay_a, delay_b", [(25e-9, 60e-9), (60e-9, 25e-9)])
def test_clkgen_delay_is_the_shorter_family(tmp_path, delay_a, delay_b):
    edges = clkgen_edges(delay_a=delay_a, delay_b=delay_b)
    figures, errors = run(tmp_path, "clkgen.sp", clkgen_stand_in(edges))
    assert not errors
    assert figures["delay_ns"] == pytest.approx(25.0, abs=0.02)


def test_clkgen_gap_just_under_the_bar_reads_as_such(tmp_path):
    # B rises 19.5 ns after AD falls: A falls 5 ns after CLK, AD 60 ns later, B 84.5 ns after CLK
    edges = clkgen_edges(b_up=84.5e-9)
    figures, errors = run(tmp_path, "clkgen.sp", clkgen_stand_in(edges))
    assert not errors
    assert figures["nonoverlap_ns"] == pytest.approx(19.5, abs=0.02)


def test_clkgen_order_fails_when_ad_leads(tmp_path):
    edges = clkgen_edges(delay_a=-3e-9)
    figures, errors = run(tmp_path, "clkgen.sp", clkgen_stand_in(edges))
    assert not errors
    assert figures["order"] == 0
    assert figures["delay_ns"] == pytest.approx(-3.0, abs=0.02)


def test_clkgen_strobe_during_reset_fails(tmp_path):
    figures, errors = run(tmp_path, "clkgen.sp", clkgen_stand_in(clkgen_edges(), stb_during_rst=True))
    assert not errors
    assert figures["rst_hold"] == 0


def test_clkgen_deck_without_a_supply_fails(tmp_path):
    figures, errors = run(tmp_path, "clkgen.sp", clkgen_stand_in(clkgen_edges()), vdd=None)
    assert errors or not figures


def edrv_stand_in(step_p=20e-9, step_n=20e-9, back_p=20e-9, back_n=20e-9, resistor=10e3, wrong_level=False):
    """An edrv that moves each electrode through a resistor at a fixed time after the bench's
    edges, referred to its own rails, and draws 1 uA at 3.3 V from VDD. Its own nodes take
    names apart from the ports', since SPICE does not tell case."""
    t_bd1, t_ad2 = PERIOD / 2 + 10e-9 + RAMP / 2, PERIOD + 10e-9 + RAMP / 2
    t_bd2, t_ad3 = 1.5 * PERIOD + 10e-9 + RAMP / 2, 2 * PERIOD + 10e-9 + RAMP / 2
    dp = pwl(0, [t_bd1 + step_p, t_ad2 + back_p], 1)
    dn = pwl(1, [t_bd2 + step_n, t_ad3 + back_n], 1)
    bd = pwl(0, [PERIOD / 2 + 10e-9, PERIOD - 100e-9, 1.5 * PERIOD + 10e-9, 2 * PERIOD - 100e-9], 1)
    y_high = pwl(0, [1.5 * PERIOD - 30e-9], 1)
    down = "v(sbd) * (1 - v(sy))" if not wrong_level else "v(sbd)"
    return "\n".join(
        [
            ".subckt edrv Y AD BD DP DN UPB DOWN VDD VSS",
            "Rload VDD VSS 3.3meg",
            f"Vdp sdp 0 {dp}",
            f"Vdn sdn 0 {dn}",
            f"Vbd sbd 0 {bd}",
            f"Vy sy 0 {y_high}",
            "Bdp dpx 0 V = v(VSS) + (v(VDD) - v(VSS)) * v(sdp)",
            "Bdn dnx 0 V = v(VSS) + (v(VDD) - v(VSS)) * v(sdn)",
            f"Rdp dpx DP {resistor:g}",
            f"Rdn dnx DN {resistor:g}",
            "Bupb UPB 0 V = v(VSS) + (v(VDD) - v(VSS)) * (1 - v(sbd) * v(sy))",
            f"Bdown DOWN 0 V = v(VSS) + (v(VDD) - v(VSS)) * {down}",
            ".ends edrv",
        ]
    )


def test_edrv_figures_from_known_edges(tmp_path):
    figures, errors = run(tmp_path, "edrv.sp", edrv_stand_in())
    assert not errors
    # 10 kohm into 2 pF: 20 ns, then ln 2 to mid-rail and ln(3.3 V / 1 uV) to settle; the
    # deck's 5 ns step reads the 1 uV crossing to about 1 ns
    tau = 10e3 * 2e-12
    settle = (20e-9 + RAMP / 2 + tau * 15.0089) * 1e9
    print(f"expected settle {settle:.2f} ns")
    assert figures["settle_ns"] == pytest.approx(settle, abs=2.0)
    assert figures["delay_ns"] == pytest.approx((20e-9 + RAMP / 2 + tau * 0.6931) * 1e9, abs=0.3)
    assert figures["skew_ns"] == pytest.approx(0.0, abs=0.05)
    assert figures["logic"] == 1
    # 1 uA in the resistor and no charge from VDD in the sources
    assert figures["idd_ua"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("step_p, back_n", [(20e-9, 27e-9), (27e-9, 20e-9)])
def test_edrv_skew_is_the_larger_difference(tmp_path, step_p, back_n):
    figures, errors = run(tmp_path, "edrv.sp", edrv_stand_in(step_p=step_p, back_n=back_n, step_n=23e-9))
    assert not errors
    assert figures["skew_ns"] == pytest.approx(7.0 if back_n > step_p else 4.0, abs=0.05)


def test_edrv_wrong_level_fails_the_logic(tmp_path):
    figures, errors = run(tmp_path, "edrv.sp", edrv_stand_in(wrong_level=True))
    assert not errors
    assert figures["logic"] == 0


def test_edrv_slow_electrode_reads_past_the_bar(tmp_path):
    # 60 kohm into 2 pF takes 1801 ns to 1 uV, past the 1750 ns bar
    figures, errors = run(tmp_path, "edrv.sp", edrv_stand_in(resistor=60e3))
    assert not errors
    assert figures["settle_ns"] > 1750
