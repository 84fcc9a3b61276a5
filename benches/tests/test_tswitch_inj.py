# tswitch injection bench against known charges

import json
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1]
ROOT = BENCHES.parent
DECK = BENCHES / "tswitch_inj.sp"
SIZING = ROOT / "build" / "sizing.json"

SUM_C = 2e-12
C_EXTERNAL = 8.5e-12
FIGURES = ["inj_fc", "inj_pin_fc", "dmid_step_uv", "inj_pct_fs"]


def stand_in(node, coupling):
    """A cell that couples a known capacitor from one phase into DMID, reset through 1 Gohm."""
    return (
        ".subckt tswitch DMID VCMR A AB VDD VSS\n"
        "Rreset DMID VCMR 1G\n"
        f"Ccouple DMID {node} {coupling}\n"
        ".ends tswitch\n"
    )


NETWORK = ".include ../build/noise/network.spice"


def run(tmp_path, cell, vdd=3.3, vdd_line=True):
    # the bench's own capacitors in place of the sizing's, so that the expected charge is fixed
    body = [line for line in DECK.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    assert NETWORK in body, "the deck no longer reads the sizing's capacitors"
    body = [".param c_sum=2p c_pmid=2p c_cds=4.5p" if line == NETWORK else line for line in body]
    lines = ["tswitch injection against a stand-in"]
    lines += [f".param vdd={vdd}"] * vdd_line
    lines += [cell, *body, ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(done.stdout[-1500:])
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        figures[name] = float(value)
    errors = re.findall(r"(?im)^\s*error\b.*$", done.stdout + done.stderr)
    errors += [f"exit code {done.returncode}"] * (done.returncode != 0)
    return figures, errors


def expected(coupling, swing, vdd):
    """Charge left on the external capacitors, and that charge in %FS of x."""
    charge = coupling * swing * C_EXTERNAL / (C_EXTERNAL + coupling)
    return charge * 1e15, 200 * 2 * charge / (vdd * SUM_C)


@pytest.mark.parametrize("node, swing", [("A", -1.0), ("AB", 1.0)])
@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_known_charge_and_sign(tmp_path, node, swing, vdd):
    coupling = 1e-15
    figures, errors = run(tmp_path, stand_in(node, "1f"), vdd)
    assert not errors
    charge, share = expected(coupling, swing * vdd, vdd)
    print(f"{node} at {vdd} V: expected {charge:.4f} fC and {share:.4f} %FS")
    assert figures["inj_fc"] == pytest.approx(charge, rel=5e-3)
    assert figures["inj_pin_fc"] == pytest.approx(charge, rel=5e-3)
    assert figures["inj_pct_fs"] == pytest.approx(share, rel=5e-3)
    assert figures["dmid_step_uv"] == pytest.approx(charge * 1e-15 / C_EXTERNAL * 1e6, rel=5e-3)


def test_charge_past_the_share(tmp_path):
    # 0.04 %FS at 3.3 V is 0.66 fC, or 0.2 fF over the 3.3 V swing of A
    figures, errors = run(tmp_path, stand_in("A", "0.205f"), 3.3)
    assert not errors
    assert -0.042 < figures["inj_pct_fs"] < -0.040


def test_deck_without_a_supply_fails(tmp_path):
    figures, errors = run(tmp_path, stand_in("A", "1f"), vdd_line=False)
    print(f"errors: {errors[:3]}")
    assert errors
    assert "inj_pct_fs" not in figures


def test_network_file_holds_the_sized_c_cds():
    network = ROOT / "build" / "noise" / "network.spice"
    assert SIZING.exists(), f"{SIZING} is missing: run make size first"
    assert network.exists(), f"{network} is missing: run make noise first"
    capacitors = json.loads(SIZING.read_text())["caps"]["capacitors"]
    sized = [entry["pf"] for entry in capacitors if entry["name"] == "c_cds"]
    assert len(sized) == 1
    match = re.search(r"c_cds=([0-9.]+)p", network.read_text())
    assert match, "the network file has no c_cds in pF"
    print(f"network file {match.group(1)} pF, sizing {sized[0]} pF")
    assert float(match.group(1)) == pytest.approx(sized[0], abs=5e-6)
