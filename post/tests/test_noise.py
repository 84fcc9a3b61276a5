# Tests of the .noise reader and of the noise benches' figures

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "post"))

from skold_post.noise import NoiseError, decibels, figure_lines, integrate, read, within  # noqa: E402

BOLTZMANN = 1.380649e-23


def raw_text(frequency, vectors, plot="Noise Spectral Density Curves", flags="real"):
    """An ASCII raw file as ngspice's `write` leaves it, with `vectors` as [(name, values)]."""
    names = [("frequency", frequency)] + vectors
    lines = [
        "Title: test",
        "Date: today",
        f"Plotname: {plot}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequency)}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, (name, _) in enumerate(names)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{names[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in names[1:]]
    return "\n".join(lines) + "\n"


def resistor_into_capacitor(ohm, farad, kelvin, decades=(3, 12), per_decade=200):
    """Density of a resistor's noise on a capacitor, which integrates to kT/C over all frequencies."""
    count = (decades[1] - decades[0]) * per_decade
    frequency = [10 ** (decades[0] + k / per_decade) for k in range(count + 1)]
    density = [math.sqrt(4 * BOLTZMANN * kelvin * ohm) / math.hypot(1, 2 * math.pi * f * ohm * farad) for f in frequency]
    return frequency, density


@pytest.fixture
def sampled(tmp_path):
    """A tgate of 3 kOhm at 300 K on 1 pF: one device with a thermal and a flicker component."""
    frequency, density = resistor_into_capacitor(3e3, 1e-12, 300.0)
    flicker = [d * 1e-3 for d in density]
    device = [math.hypot(a, b) for a, b in zip(density, flicker)]
    vectors = [
        ("inoise_spectrum", density),
        ("onoise_n.xsample.xmn.nsg13_hv_nmos", device),
        ("onoise_n.xsample.xmn.nsg13_hv_nmos_flicker", flicker),
        ("onoise_n.xsample.xmn.nsg13_hv_nmos_idid", density),
        ("onoise_r.xother.r1", [d * 0.5 for d in density]),
        ("onoise_spectrum", device),
    ]
    path = tmp_path / "ktc.raw"
    path.write_text(raw_text(frequency, vectors))
    return path


def test_integral_of_a_resistor_on_a_capacitor_is_kt_over_c(sampled):
    print("reading a resistor's noise on 1 pF")
    spectrum = read(sampled)
    expected = BOLTZMANN * 300.0 / 1e-12
    assert abs(spectrum.thermal("xsample") / expected - 1) < 0.01
    assert abs(decibels(spectrum.total(), expected)) < 0.05


def test_thermal_leaves_out_flicker_and_other_instances(sampled):
    spectrum = read(sampled)
    devices = spectrum.devices()
    assert devices["onoise_n.xsample.xmn.nsg13_hv_nmos"] == [
        "onoise_n.xsample.xmn.nsg13_hv_nmos_flicker",
        "onoise_n.xsample.xmn.nsg13_hv_nmos_idid",
    ]
    assert devices["onoise_r.xother.r1"] == ["onoise_r.xother.r1"]
    assert abs(spectrum.thermal("xother") / spectrum.thermal("xsample") - 0.25) < 1e-9
    with pytest.raises(NoiseError, match="no device under xnone"):
        spectrum.thermal("xnone")


def test_gain_is_output_over_input_at_the_lowest_frequency(tmp_path):
    frequency = [1e3, 1e4]
    path = tmp_path / "gain.raw"
    path.write_text(raw_text(frequency, [("inoise_spectrum", [2.0, 2.0]), ("onoise_spectrum", [6.0, 1.0])]))
    assert read(path).gain() == 3.0
    path.write_text(raw_text(frequency, [("inoise_spectrum", [0.0, 2.0]), ("onoise_spectrum", [6.0, 1.0])]))
    with pytest.raises(NoiseError, match="input-referred"):
        read(path).gain()


def test_a_kt_over_c_term_planted_at_half_fails(sampled):
    print("holding kT/C and a planted kT/(2C) against the spectrum")
    simulated = read(sampled).total()
    right = BOLTZMANN * 300.0 / 1e-12
    assert within(decibels(simulated, right))
    assert not within(decibels(simulated, right / 2))


def test_a_phase_b_term_with_cp_mid_left_out_fails():
    # (sum C + C_p,mid) / sum C with 2 pF and 2 pF: leaving C_p,mid out makes the term 6 dB low
    simulated = 1.1e-8
    right, planted = simulated * 10 ** (0.14 / 10), simulated * 10 ** (0.14 / 10) / 4
    assert within(decibels(simulated, right))
    assert not within(decibels(simulated, planted))


def test_a_reset_term_with_cp_mid_left_out_misses_by_1_16_db():
    # kT 8.5 pF against kT 6.5 pF
    assert not within(decibels(8.5, 6.5))
    assert within(decibels(8.5, 8.5))


def test_limits_just_past_one_db_fail_in_both_directions():
    assert within(1.0) and within(-1.0)
    assert not within(1.0 + 1e-9) and not within(-1.0 - 1e-9)
    assert not within(math.nan)
    assert decibels(2.0, 1.0) > 0 > decibels(1.0, 2.0)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf, "1e-9", None])
def test_a_figure_that_is_not_a_positive_number_fails(value):
    with pytest.raises(NoiseError):
        decibels(value, 1.0)
    with pytest.raises(NoiseError):
        decibels(1.0, value)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        read(tmp_path / "absent.raw")


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("Noise Spectral Density Curves", "Integrated Noise"),
        lambda text: text.replace("Flags: real", "Flags: complex"),
        lambda text: text.replace("No. Points: 1801", "No. Points: 1802"),
        lambda text: text.replace("No. Variables: 7", "No. Variables: x"),
        lambda text: text[: len(text) // 2],
        lambda text: text.replace("\t1.", "\tnan", 1),
        lambda text: text.replace("\t5\tonoise_r.xother.r1", "\t9\tonoise_r.xother.r1"),
        lambda text: text.replace("onoise_spectrum", "onoise_total"),
        lambda text: text.replace(" 1\t", " 7\t", 1),
        lambda text: "",
    ],
)
def test_a_garbled_file_fails(sampled, garble):
    sampled.write_text(garble(sampled.read_text()))
    with pytest.raises(NoiseError):
        read(sampled)


def test_falling_frequency_or_unequal_lengths_fail():
    with pytest.raises(NoiseError):
        integrate([2.0, 1.0], [1.0, 1.0])
    with pytest.raises(NoiseError):
        integrate([1.0, 2.0], [1.0])
    with pytest.raises(NoiseError):
        integrate([1.0], [1.0])


def test_figure_lines_refuse_a_bad_name_or_value():
    assert figure_lines([("ktc_db", 0.5)]) == ["ktc_db = 5.000000e-01"]
    with pytest.raises(NoiseError):
        figure_lines([("ktc db", 0.5)])
    with pytest.raises(NoiseError):
        figure_lines([("ktc_db", math.nan)])


def run_post(tmp_path, bench, corner="tt", budget=None, files=()):
    """Run the benches' post script as signoff does, in a project root of its own."""
    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    if budget is not None:
        (root / "build/noise.json").write_text(json.dumps(budget))
    folder = tmp_path / "run"
    folder.mkdir()
    for name, text in files:
        (folder / name).write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_VDD="3.3")
    return subprocess.run(
        [sys.executable, str(ROOT / "benches/noise_post.py"), bench], cwd=root, env=env, capture_output=True, text=True
    )


BUDGET = {
    "osr": 256,
    "noise_power": 1.25e-10,
    "capacitors": {"sum_c": 2e-12, "cp_mid": 2e-12, "c_cds": 4.5e-12},
    "corners": [{"inputs": {"corner": "tt"}, "bench": {"ktc_v2": BOLTZMANN * 300.0 / 1e-12}}],
}


def test_post_prints_the_ktc_figures(tmp_path, sampled):
    print("running the post script on a synthetic kT/C run")
    done = run_post(tmp_path, "ktc", budget=BUDGET, files=[("ktc.raw", sampled.read_text())])
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.split("\n") if line)
    assert set(figures) == {"ktc_term", "ktc_sim", "ktc_db", "ktc_err_db"}
    assert float(figures["ktc_err_db"]) < 0.05


@pytest.mark.parametrize(
    "case",
    [
        {"budget": None},
        {"budget": BUDGET, "corner": "ss_hot"},
        {"budget": BUDGET, "files": []},
        {"budget": BUDGET, "files": [("ktc.raw", "garbled")]},
    ],
)
def test_post_fails_without_its_inputs(tmp_path, sampled, case):
    files = case.get("files", [("ktc.raw", sampled.read_text())])
    done = run_post(tmp_path, "ktc", corner=case.get("corner", "tt"), budget=case["budget"], files=files)
    assert done.returncode != 0
    assert "noise_post:" in done.stderr
    assert "_db" not in done.stdout
