# Noise benches against skold's terms

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "post"))

from skold_post.noise import NoiseError, decibels, figure_lines, read, within  # noqa: E402

BUDGET = Path("build/noise.json")


def corner_terms(budget, corner):
    """skold's figures at a corner, and the budget's capacitors."""
    for entry in budget["corners"]:
        if entry["inputs"]["corner"] == corner:
            return entry["bench"], budget["capacitors"]
    raise NoiseError(f"{BUDGET} has no corner {corner}: run make noise")


def compared(name, predicted, simulated):
    difference = decibels(simulated, predicted)
    return [(f"{name}_term", predicted), (f"{name}_sim", simulated), (f"{name}_db", difference), (f"{name}_err_db", abs(difference))]


def ktc(folder, terms, capacitors, vdd):
    """The tgate on into C_s2: all of C_s2's noise against kT/C_s2."""
    spectrum = read(folder / "ktc.raw")
    return compared("ktc", terms["ktc_v2"], spectrum.total())


def int1(folder, terms, capacitors, vdd, budget):
    """ota1's part in each phase and the tswitch's part of DMID's charge."""
    phase_a = read(folder / "phase_a.raw")
    reset = read(folder / "reset.raw")
    phase_b = read(folder / "phase_b.raw")

    # phase A: ota1 across C_cds, and what the switches add there
    a_ota = phase_a.thermal("xota_a")
    a_switches = phase_a.thermal("xsfb_a") + phase_a.thermal("xtsw_a")

    # reset: the tswitch's part of DMID's charge, which the deck gives over 1 pF
    reset_c2 = reset.thermal("xtsw_a") * 1e-24

    # phase B: ota1 at C_int1, referred to x through the sensor's own transfer, since a unit
    # of x is VDD/2 on both electrodes
    gain = phase_b.gain()
    b_ota_x2 = phase_b.thermal("xota_b") / gain**2 / (vdd / 2) ** 2

    # ota1's share of the budget from the simulated samples
    share = (terms["x_per_volt"] ** 2 * a_ota + b_ota_x2) / budget["osr"] / budget["noise_power"]

    return [
        *compared("phase_a", terms["phase_a_v2"], a_ota),
        ("phase_a_switches", a_switches),
        *compared("reset", terms["reset_c2"], reset_c2),
        *compared("phase_b", terms["phase_b_x2"], b_ota_x2),
        ("ota_share", share),
    ]


DECKS = {"ktc": "benches/noise_ktc.sp", "int1": "benches/int1_noise.sp"}
USAGE = """usage:
  noise_post.py ktc|int1                 after a signoff run of the bench's deck
  noise_post.py schematic ktc|int1 CORNER [--hold NAME]
                                         run the deck on the schematic netlists at a locked corner;
                                         with --hold, exit 1 unless NAME_err_db is within 1 dB"""


def schematic(bench, corner_name, hold):
    """Run a bench's deck with ngspice on the committed netlists, outside signoff."""
    limits = tomllib.loads(Path("signoff/cdc.limits.toml").read_text())
    corner = next((c for c in limits["corner"] if c["name"] == corner_name), None)
    if corner is None:
        raise NoiseError(f"{corner_name} is not a corner of the locked limits")
    folder = Path("build/runs/noise") / f"{bench}_{corner_name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    shutil.copy(pdk / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    deck = Path(DECKS[bench]).resolve()
    (folder / "deck.sp").write_text(
        f"{bench} on the schematic at {corner_name}\n.lib cornerMOShv.lib mos_{corner['process']}\n"
        f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n.include {deck}\n.end\n"
    )
    print(f"noise_post: running {deck.name} at {corner_name} in {folder}", file=sys.stderr)
    environment = dict(os.environ, PDK_ROOT=str(pdk), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "rror" in done.stdout + done.stderr:
        raise NoiseError(f"ngspice failed at {corner_name}; see {folder}/run.log")
    budget = json.loads(BUDGET.read_text())
    terms, capacitors = corner_terms(budget, corner_name)
    figures = ktc(folder, terms, capacitors, corner["vdd"]) if bench == "ktc" else int1(folder, terms, capacitors, corner["vdd"], budget)
    print("\n".join(figure_lines(figures)))
    if hold:
        error = dict(figures).get(f"{hold}_err_db")
        if error is None:
            raise NoiseError(f"the bench prints no {hold}_err_db")
        if not within(error):
            print(f"{hold} outside 1 dB at {corner_name}")
            return 1
        print(f"{hold} within 1 dB at {corner_name}")
    return 0


def main(argv):
    if len(argv) >= 4 and argv[1] == "schematic" and argv[2] in DECKS:
        hold = argv[5] if len(argv) == 6 and argv[4] == "--hold" else None
        if len(argv) not in (4, 6) or len(argv) == 6 and hold is None:
            print(USAGE, file=sys.stderr)
            return 2
        try:
            return schematic(argv[2], argv[3], hold)
        except (OSError, ValueError, KeyError, NoiseError, subprocess.TimeoutExpired) as error:
            print(f"noise_post: {error}", file=sys.stderr)
            return 1
    if len(argv) != 2 or argv[1] not in DECKS:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"noise_post: no run folder, corner or supply from signoff: {error}", file=sys.stderr)
        return 2
    try:
        budget = json.loads(BUDGET.read_text())
        terms, capacitors = corner_terms(budget, corner)
        if argv[1] == "ktc":
            figures = ktc(folder, terms, capacitors, vdd)
        else:
            figures = int1(folder, terms, capacitors, vdd, budget)
        print("\n".join(figure_lines(figures)))
    except (OSError, ValueError, KeyError, NoiseError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
