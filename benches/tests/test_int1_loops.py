# int1 loop bench tests

import cmath
import json
import math
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
import int1_loops as bench  # noqa: E402

ROOT = BENCHES.parent
KIT = bench.PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"

def two_pole(frequency, gain, first, second):
    return [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequency]


def sweep(start, stop, per_decade=50):
    count = int(round(per_decade * math.log10(stop / start)))
    return [start * 10 ** (i / per_decade) for i in range(count + 1)]


def spectrum(path, names, rows):
    path.write_text(" ".join(["frequency", *names]) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def tt_header(folder):
    """The kit's models at tt, as signoff writes them."""
    header = folder / "header.spice"
    header.write_text(
        "* tt\n"
        f".lib {MODELS}/cornerMOShv.lib mos_tt\n"
        f".lib {MODELS}/cornerRES.lib res_typ\n"
        f".lib {MODELS}/cornerCAP.lib cap_typ\n"
        ".temp 27\n"
        ".param vdd=3.3\n"
    )
    return header


# margin from the loop gain


def test_margin_of_a_two_pole_loop_matches_its_formula():
    frequency = sweep(10, 1e9)
    gains = two_pole(frequency, 1000, 1e3, 2e6)

    # find the crossing of the exact expression by bisection
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], 1000, 1e3, 2e6)[0]) > 1:
            low = middle
        else:
            high = middle
    expected = 180 - math.degrees(math.atan(low / 1e3) + math.atan(low / 2e6))

    pm, fu = bench.margin(frequency, gains)
    print(f"two-pole loop: {pm:.3f} deg at {fu:.4g} Hz, formula {expected:.3f} deg at {low:.4g} Hz")
    assert pm == pytest.approx(expected, abs=0.05)
    assert fu == pytest.approx(low, rel=1e-3)


def crossing_loop(margins):
    """Gains that cross unity three times, at the given margins first and last and 90 deg between."""
    first, last = margins
    frequency = [10, 100, 1e3, 1e4, 2e4, 1e5, 2e5, 1e6]
    magnitude = [100, 2, 0.5, 0.5, 0.5, 2, 2, 0.5]
    phase = [0, first - 180, first - 180, -90, -90, -90, last - 180, last - 180]
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitude, phase)]
    return frequency, gains


@pytest.mark.parametrize("margins", [(30, 70), (70, 30)])
def test_margin_takes_the_least_of_every_crossing_in_either_order(margins):
    frequency, gains = crossing_loop(margins)
    pm, fu = bench.margin(frequency, gains)
    print(f"margins {margins}: least {pm:.2f} deg at {fu:.4g} Hz")
    assert pm == pytest.approx(30, abs=1e-9)
    if margins[0] == 30:
        assert 100 < fu < 1e3
    else:
        assert 2e5 < fu < 1e6


@pytest.mark.parametrize("start, fails", [(10.05, False), (9.95, True)])
def test_margin_needs_a_loop_gain_of_ten_where_the_sweep_starts(start, fails):
    frequency = sweep(10, 1e8)
    gains = [g * start / 1000 for g in two_pole(frequency, 1000, 1e3, 2e7)]
    if fails:
        with pytest.raises(bench.BenchError, match="not closed"):
            bench.margin(frequency, gains)
    else:
        print("margin at a starting gain of %.2f: %.1f deg" % (start, bench.margin(frequency, gains)[0]))


@pytest.mark.parametrize("degrees, fails", [(9.9, False), (-9.9, False), (10.1, True), (-10.1, True), (180, True)])
def test_margin_needs_negative_feedback_where_the_sweep_starts(degrees, fails):
    frequency = sweep(10, 1e8)
    turn = cmath.exp(1j * math.radians(degrees))
    gains = [g * turn for g in two_pole(frequency, 1000, 1e5, 2e7)]
    if fails:
        with pytest.raises(bench.BenchError, match="negative feedback"):
            bench.margin(frequency, gains)
    else:
        print(f"margin with {degrees} deg at the start: {bench.margin(frequency, gains)[0]:.1f} deg")


def test_margin_fails_when_the_loop_gain_never_crosses_unity():
    frequency = sweep(10, 1e6)
    with pytest.raises(bench.BenchError, match="does not cross unity"):
        bench.margin(frequency, two_pole(frequency, 1e5, 1e3, 1e9))


def test_margin_fails_on_too_few_points_or_unequal_lengths():
    with pytest.raises(bench.BenchError):
        bench.margin([10], [100])
    with pytest.raises(bench.BenchError):
        bench.margin([10, 100, 1000], [100, 10])


# loop gain from the two injections


def test_loop_gain_of_a_loaded_loop_by_hand():
    # A transconductor of 1 mS from INN into S, 10 kohm at S and at INN: the loop gain is
    # 1 mS times 5 kohm, the voltage injection reads 11 and the current injection 11.
    gains = bench.loop_gain([-11], [1], [-1 / 12])
    assert gains[0] == pytest.approx(5)


def test_loop_gain_fails_on_a_probe_that_reads_zero():
    with pytest.raises(bench.BenchError, match="reads zero"):
        bench.loop_gain([1], [0], [1])
    with pytest.raises(bench.BenchError, match="reads zero"):
        bench.loop_gain([1], [1], [0])


def test_probe_reads_the_loop_gain_of_an_ideal_loop_in_ngspice(tmp_path):
    deck = "\n".join(
        [
            "ideal loop",
            "Gloop s 0 inn 0 10m",
            "Rs s 0 10k",
            "Cs s 0 10p",
            "Rinn inn 0 10k",
            "Cinn inn 0 5p",
            *bench.PROBE,
            *bench.control(bench.injections("ideal_")),
            ".end",
        ]
    )
    bench.run(tmp_path, "ideal", deck + "\n", ["ideal_voltage.txt", "ideal_current.txt"])
    frequency, gains, (pm, fu) = bench.loop_figures(tmp_path, "ideal_")
    for f, gain in zip(frequency, gains):
        expected = 10e-3 / (1 / 10e3 + 1 / 10e3 + 2j * math.pi * f * 15e-12)
        assert abs(gain - expected) <= 1e-6 * abs(expected), f
    # one pole and 50 at DC: the margin is 180 deg less atan(sqrt(50^2 - 1))
    expected = 180 - math.degrees(math.atan(math.sqrt(50**2 - 1)))
    print(f"ideal loop: {pm:.3f} deg at {fu:.4g} Hz, formula {expected:.3f} deg")
    assert pm == pytest.approx(expected, abs=0.05)


# files and inputs


def write_columns(path, header, rows):
    path.write_text(header + "\n" + "".join(rows) if header else "")
    return path


GOOD_HEADER = "frequency v(s) v(s) v(inn) v(inn)"
GOOD_ROWS = [" 1.0e+01 1 0 2 0\n", " 2.0e+01 1 0 2 0\n"]


def test_columns_read_complex_vectors(tmp_path):
    path = write_columns(tmp_path / "v.txt", GOOD_HEADER, GOOD_ROWS)
    frequency, columns = bench.read_columns(path, ["v(s)", "v(inn)"], True)
    assert frequency == [10, 20]
    assert columns["v(inn)"] == [2, 2]


@pytest.mark.parametrize(
    "header, rows, says",
    [
        (None, None, "cannot read"),
        ("", [], "is empty"),
        ("frequency v(s) v(s) v(out) v(out)", GOOD_ROWS, "holds columns"),
        ("frequency v(s) v(inn)", GOOD_ROWS, "holds columns"),
        (GOOD_HEADER, [" 1.0e+01 1 0 2 x\n", GOOD_ROWS[1]], "not numbers"),
        (GOOD_HEADER, [" 1.0e+01 1 0 2 nan\n", GOOD_ROWS[1]], "not finite"),
        (GOOD_HEADER, [GOOD_ROWS[1], GOOD_ROWS[0]], "does not rise"),
        (GOOD_HEADER, [" 1.0e+01 1 0 2\n", GOOD_ROWS[1]], "fields"),
        (GOOD_HEADER, [GOOD_ROWS[0]], "1 frequency points"),
    ],
)
def test_columns_refuse_a_missing_or_garbled_file(tmp_path, header, rows, says):
    path = tmp_path / "v.txt"
    if header is not None:
        write_columns(path, header, rows)
    with pytest.raises(bench.BenchError, match=says):
        bench.read_columns(path, ["v(s)", "v(inn)"], True)


def sizing_file(folder, capacitors):
    path = folder / "sizing.json"
    path.write_text(json.dumps({"caps": {"capacitors": [{"name": n, "pf": v} for n, v in capacitors.items()]}}))
    return path


CAPS = {"c_cds": 4.5, "c_int1": 10.0, "c_s2": 1.0}


def test_inputs_come_from_the_spec_and_the_sizing(tmp_path):
    values = bench.read_inputs(ROOT / "specs" / "cdc.toml", sizing_file(tmp_path, CAPS))
    assert values["c_int1"] == 10.0
    assert values["osr"] == 256
    assert values["cp_mid_pf"] == 2.0


@pytest.mark.parametrize(
    "capacitors, says",
    [
        ({"c_cds": 4.5, "c_s2": 1.0}, "no c_int1"),
        ({**CAPS, "c_cds": -4.5}, "not a positive number"),
        ({**CAPS, "c_s2": "1p"}, "not a positive number"),
    ],
)
def test_inputs_refuse_a_missing_or_bad_capacitor(tmp_path, capacitors, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.read_inputs(ROOT / "specs" / "cdc.toml", sizing_file(tmp_path, capacitors))


@pytest.mark.parametrize(
    "edit, says",
    [
        (lambda text: text.replace("[modulator]", "[modulator_gone]"), r"no \[modulator\]"),
        (lambda text: text.replace("vcm = 1.5\nmin_gain_db = 63.0", "min_gain_db = 63.0", 1), "no ota1.vcm"),
        (lambda text: text + "\n[[[", "cannot read the spec"),
    ],
)
def test_inputs_refuse_a_spec_without_what_the_bench_needs(tmp_path, edit, says):
    spec = tmp_path / "spec.toml"
    text = (ROOT / "specs" / "cdc.toml").read_text()
    changed = edit(text)
    assert changed != text
    spec.write_text(changed)
    with pytest.raises(bench.BenchError, match=says):
        bench.read_inputs(spec, sizing_file(tmp_path, CAPS))


def test_inputs_refuse_a_garbled_or_missing_sizing(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"caps": ')
    for path in (garbled, tmp_path / "missing.json"):
        with pytest.raises(bench.BenchError, match="cannot read the sizing"):
            bench.read_inputs(ROOT / "specs" / "cdc.toml", path)


def test_devices_are_read_from_the_ota1_subcircuit_only():
    text = "\n".join(
        [
            ".subckt tgate A B EN ENB VDD VSS",
            "XMN A EN B VSS sg13_hv_nmos w=1u l=0.45u ng=1",
            ".ends tgate",
            "* ota1, extracted by Magic",
            ".subckt ota1 INP INN OUT IBN IBP VDD VSS",
            "X0 VDD n3 OUT VDD sg13_hv_pmos ad=0.26p w=1.37u l=2u",
            "X7 tail INP n3 VSS sg13_hv_nmos w=3.18u l=2u",
            "Cw0 IBN IBP 4.0e-15",
            ".ends ota1",
        ]
    )
    assert bench.ota_devices(text) == [("x0", "sg13_hv_pmos", "VDD n3 OUT"), ("x7", "sg13_hv_nmos", "tail INP n3")]
    with pytest.raises(bench.BenchError, match="no ota1"):
        bench.ota_devices(text.replace("ota1", "ota2"))


# noise figures


def test_white_noise_integrates_to_density_times_bandwidth():
    frequency = sweep(1e3, 1e6)
    assert bench.integrate(frequency, [1e-8] * len(frequency)) == pytest.approx(1e-16 * (1e6 - 1e3))


def test_density_is_read_inside_the_sweep_only():
    assert bench.at_frequency([1e5, 1e6, 1e7], [3.0, 2.0, 1.0], 1e6) == 2.0
    with pytest.raises(bench.BenchError, match="outside the sweep"):
        bench.at_frequency([1e3, 1e5], [1.0, 1.0], 1e6)


def test_share_by_hand():
    # (2 pF + 2 pF) / (1.5 V * 2 pF) = 1.333 per volt, 1e-9 V2 sampled, OSR 256,
    # against 0.125 / 1e9 = 1.25e-10: 1.7778e-9 / 256 = 6.944e-12, 5.556 %
    values = {"sensor_c0_pf": 1.0, "cp_mid_pf": 2.0, "osr": 256, "full_scale": 0.5, "dr_target_db": 90.0}
    in_band, percent = bench.share(values, 3.0, 0.6e-9, 0.4e-9)
    assert in_band == pytest.approx(6.9444e-12, rel=1e-4)
    assert percent == pytest.approx(5.5556, rel=1e-4)


# runs


def test_a_deck_with_an_error_fails(tmp_path):
    deck = "broken\nR1 a 0 1k\n" + "\n".join(bench.control(["op", "print v(nowhere)"])) + "\n.end\n"
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.run(tmp_path, "broken", deck, [])


def test_a_deck_that_writes_nothing_fails(tmp_path):
    (tmp_path / "stale.txt").write_text("frequency\n")
    deck = "quiet\nR1 a 0 1k\nV1 a 0 1\n" + "\n".join(bench.control(["op"])) + "\n.end\n"
    with pytest.raises(bench.BenchError, match="wrote no stale.txt"):
        bench.run(tmp_path, "quiet", deck, ["stale.txt"])


def test_the_bench_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main(["--dir", str(tmp_path), "--vdd", "3.3", "--netlist", "x.spice"]) == 1
    assert "no --header" in capsys.readouterr().err
    header = tt_header(tmp_path)
    assert bench.main(["--dir", str(tmp_path), "--vdd", "3.3", "--header", str(header), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


def test_the_bench_prints_every_figure_on_the_schematic_at_tt(tmp_path, capsys):
    header = tt_header(tmp_path)
    status = bench.main(
        ["--header", str(header), "--netlist", str(ROOT / "netlists" / "ota1.spice"), "--dir", str(tmp_path / "run"), "--vdd", "3.3"]
    )
    out = capsys.readouterr()
    print(out.out + out.err)
    assert status == 0
    figures = {}
    for line in out.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert set(figures) == {
        "vn_nv", "pm_a_deg", "fu_a_hz", "e_a_uv", "all_a_uv", "pm_b_deg", "fu_b_hz", "e_b_uv", "all_b_uv",
        "ota1_inband_x2", "ota1_share_pct",
    }
    for phase in ("a", "b"):
        assert 0 < figures[f"pm_{phase}_deg"] < 180
        assert 1e5 < figures[f"fu_{phase}_hz"] < 1e8
        assert 0 < figures[f"e_{phase}_uv"] < figures[f"all_{phase}_uv"]
    assert 10 < figures["vn_nv"] < 100


# ota1 fed by the bias cell


def test_feed_takes_ideal_sources_or_the_bias_cell():
    values = {"ibn_ua": 2.0, "ibp_ua": 2.25}
    assert bench.feed(values, False) == ["Ibn vdd ibn 2.0u", "Ibp ibp 0 2.25u"]
    lines = bench.feed(values, True)
    assert lines[0] == "Xbias ibn ibp ibn2 ibp2 ivr ivx vdd 0 bias"
    assert not any(line.startswith("I") for line in lines)
    for phase in ("a", "b"):
        network = bench.network(phase, {**values, "sensor_c0_pf": 1.0, "cp_mid_pf": 2.0, "vcm": 1.5, "c_cds": 4.7, "c_int1": 7.4, "c_s2": 0.5}, True)
        assert "Xbias ibn ibp ibn2 ibp2 ivr ivx vdd 0 bias" in network
        assert not any(line.startswith("Ibn") for line in network)


@pytest.mark.parametrize(
    "text, found",
    [
        (".subckt ota1 INP INN OUT IBN IBP VDD VSS\n.ends\n.SUBCKT bias IBN1 IBP1 IBN2 IBP2 IVR IVX VDD VSS\n", True),
        (".subckt ota1 INP INN OUT IBN IBP VDD VSS\n.ends\n", False),
        (".subckt biasx A B\n* .subckt bias\n", False),
        ("", False),
    ],
)
def test_bias_subcircuit_is_found_by_its_name_only(text, found):
    assert bench.has_subcircuit(text, "bias") is found


def test_the_bench_refuses_a_netlist_without_the_bias_cell(tmp_path, capsys):
    header = tt_header(tmp_path)
    status = bench.main(
        ["--header", str(header), "--netlist", str(ROOT / "netlists" / "ota1.spice"), "--dir", str(tmp_path / "run"), "--vdd", "3.3", "--bias"]
    )
    assert status == 1
    assert "holds no bias subcircuit" in capsys.readouterr().err


def test_the_bench_runs_ota1_on_the_bias_schematic_at_tt(tmp_path, capsys):
    header = tt_header(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "netlists" / "ota1.spice").read_text() + (ROOT / "netlists" / "bias.spice").read_text())
    status = bench.main(["--header", str(header), "--netlist", str(netlist), "--dir", str(tmp_path / "run"), "--vdd", "3.3", "--bias"])
    out = capsys.readouterr()
    print(out.out + out.err)
    assert status == 0
    assert "bias from the bias cell" in out.out
    margins = [float(line.split(" = ")[1]) for line in out.out.splitlines() if line.startswith("pm_")]
    assert len(margins) == 2 and all(0 < margin < 180 for margin in margins)
