# bias bench decks on stand-in cells

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
ROOT = BENCHES.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
LOADS = ROOT / "build" / "benches" / "bias_loads.inc"

DESIGN = {"ibn1": 2.0, "ibp1": 2.25, "ibn2": 0.6, "ibp2": 0.3, "ivr": 0.25, "ivx": 0.25}
SOURCED = ("ibn1", "ibn2", "ivr", "ivx")

HEADER = """* tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.param vdd=3.3
"""

# ota1 and ota2 in unity gain, their bias pins on resistors, TAIL and N3 held
OTAS = """
.subckt ota1 INP INN OUT IBN IBP VDD VSS
Eout OUT VSS INP VSS 1
Rbn IBN VSS 400k
Rbp VDD IBP 400k
Vtail TAIL VSS 0.7
Vn3 N3 VSS 2.4
.ends ota1
.subckt ota2 INP INN OUT IBN IBP VDD VSS
Eout OUT VSS INP VSS 1
Rbn IBN VSS 1.3Meg
Rbp VDD IBP 3Meg
.ends ota2
"""


def bias_cell(currents, core_ua=1.0):
    """A bias stand-in: each output an ideal source of the given value (a number in uA or a
    pwl(...) of its own), the core a resistor across the supply, and its inner nets held."""
    def value(name):
        current = currents[name]
        return f"{current}u" if isinstance(current, (int, float)) else current

    lines = [".subckt bias IBN1 IBP1 IBN2 IBP2 IVR IVX VDD VSS"]
    for name in DESIGN:
        port = name.upper()
        if name in SOURCED:
            lines.append(f"I{port} VDD {port} {value(name)}")
        else:
            lines.append(f"I{port} {port} VSS {value(name)}")
    lines += [
        f"Rcore VDD VSS {3.3 / core_ua}Meg",
        "Vx X VSS 0",
        "Vnb NB VSS 0.65",
        "Vpb PB VSS 2.55",
        ".ends bias",
    ]
    return "\n".join(lines) + "\n"


def run(tmp_path, bench, cells, loads=True):
    """Run a bench deck on stand-in cells as signoff would, and return its figures."""
    if loads and not LOADS.is_file():
        pytest.fail(f"{LOADS} is missing: run make views")
    root = tmp_path / "root"
    (root / "build" / "benches").mkdir(parents=True, exist_ok=True)
    if loads:
        shutil.copy(LOADS, root / "build" / "benches" / "bias_loads.inc")
    deck = (BENCHES / f"{bench}.sp").read_text()
    title, body = deck.split("\n", 1)
    body = body.replace("$ROOT", str(root))
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(f"{title}\n{HEADER}{cells}{OTAS}{body}")
    print(f"running {bench} in {folder}")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"],
        cwd=folder,
        capture_output=True,
        text=True,
        env={**os.environ, "OMP_NUM_THREADS": "1", "PDK_ROOT": str(PDK_ROOT), "PDK": "ihp-sg13g2"},
    )
    text = result.stdout + result.stderr
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z0-9_]+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return result.returncode, errors, figures


def close(a, b, tolerance):
    return abs(a - b) <= tolerance


# bias_out


def test_exact_outputs_give_no_error_and_the_core_current(tmp_path):
    code, errors, figures = run(tmp_path, "bias_out", bias_cell(DESIGN, core_ua=1.0))
    assert code == 0 and not errors, errors
    for name, current in DESIGN.items():
        assert close(figures[f"{name}_ua"], current, 1e-6), name
        assert close(figures[f"{name}_err_pct"], 0.0, 1e-4), name
    assert close(figures["idd_core_ua"], 1.0, 1e-4)
    assert close(figures["idd_ua"], 1.0 + sum(DESIGN[n] for n in SOURCED), 1e-4)
    assert close(figures["ratio_pct"], 100.0, 1e-4)
    assert close(figures["x_v"], 0.0, 1e-9)


@pytest.mark.parametrize("ibn1, ibp1", [(2.21, 2.25 * 0.895), (2.0 * 0.895, 2.25 * 1.105)])
def test_errors_and_ratio_follow_unequal_outputs_in_both_orders(tmp_path, ibn1, ibp1):
    currents = {**DESIGN, "ibn1": ibn1, "ibp1": ibp1}
    code, errors, figures = run(tmp_path, "bias_out", bias_cell(currents))
    assert code == 0 and not errors, errors
    assert close(figures["ibn1_err_pct"], 100 * (ibn1 / 2.0 - 1), 1e-3)
    assert close(figures["ibp1_err_pct"], 100 * (ibp1 / 2.25 - 1), 1e-3)
    assert close(figures["ratio_pct"], 100 * (ibp1 / ibn1) / (2.25 / 2.0), 1e-3)


def test_alpha_follows_ibp1_through_ota1s_mirrors(tmp_path):
    _, _, nominal = run(tmp_path / "nominal", "bias_out", bias_cell(DESIGN))
    code, errors, raised = run(tmp_path / "raised", "bias_out", bias_cell({**DESIGN, "ibp1": 2.25 * 1.1}))
    assert code == 0 and not errors, errors
    print(f"alpha {nominal['alpha']:.4f} nominal, {raised['alpha']:.4f} with IBP1 10 % high")
    assert close(nominal["alpha"], 0.75, 0.05)
    assert close(raised["alpha"] / nominal["alpha"], 1.1, 0.005)
    for figures in (nominal, raised):
        assert close(figures["alpha"], figures["il_ua"] / (figures["tail_ua"] / 2), 1e-5)
        assert close(figures["diode_pct"], 100 * (1 - figures["alpha"]) / 0.25, 1e-3)
    assert raised["diode_pct"] < nominal["diode_pct"] - 25


def test_missing_bench_values_fail(tmp_path):
    code, errors, figures = run(tmp_path, "bias_out", bias_cell(DESIGN), loads=False)
    assert errors or code != 0
    assert "ratio_pct" not in figures


# bias_start


def ramp(final, end_us):
    return f"pwl(0 0 {end_us}u {final}u)"


@pytest.mark.parametrize("late", ["ibn1", "ibp1"])
def test_start_time_is_the_latest_output_in_either_order(tmp_path, late):
    currents = {name: ramp(value, 15.0) for name, value in DESIGN.items()}
    currents[late] = ramp(DESIGN[late], 20.0)
    code, errors, figures = run(tmp_path, "bias_start", bias_cell(currents))
    assert code == 0 and not errors, errors
    print(f"{late} last: start {figures['start_us']} us")

    # a ramp to its final value at t_end first lies within 5 % at 0.95 t_end
    assert close(figures[f"{late}_us"], 0.95 * 20.0, 0.06)
    assert close(figures["start_us"], 0.95 * 20.0, 0.06)
    other = "ibp1" if late == "ibn1" else "ibn1"
    assert close(figures[f"{other}_us"], 0.95 * 15.0, 0.06)


@pytest.mark.parametrize("share, settled", [(0.949, 30.0), (0.951, 1.0)])
def test_a_step_just_past_and_just_inside_5_percent(tmp_path, share, settled):
    held = DESIGN["ivr"] * share
    currents = {name: ramp(value, 1.0) for name, value in DESIGN.items()}
    currents["ivr"] = f"pwl(0 0 1u {held}u 30u {held}u 30.001u {DESIGN['ivr']}u)"
    code, errors, figures = run(tmp_path, "bias_start", bias_cell(currents))
    assert code == 0 and not errors, errors
    print(f"IVR held at {share} of its final value until 30 us: settled at {figures['ivr_us']} us")
    assert close(figures["ivr_us"], settled, 0.06)
    assert close(figures["start_us"], max(settled, 0.95), 0.06)


def test_start_bench_reports_the_last_supply_current(tmp_path):
    code, errors, figures = run(tmp_path, "bias_start", bias_cell(DESIGN, core_ua=1.5))
    assert code == 0 and not errors, errors
    assert close(figures["idd_ua"], 1.5 + sum(DESIGN[n] for n in SOURCED), 1e-3)
