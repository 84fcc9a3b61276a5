#!/usr/bin/env python3
"""On-state noise of the sg13_hv switches against 4kT R_on"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

STUDIES = Path(__file__).resolve().parent
RUNS = STUDIES.parent / "build" / "runs" / "switch_noise"
NETLISTS = STUDIES.parent / "netlists"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
SPICEINIT = Path(PDK_ROOT) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
BOLTZMANN = 1.380649e-23

CORNERS = {"tt": ("tt", 27, 3.3), "ss_hot": ("ss", 85, 3.0), "ff_cold": ("ff", -40, 3.6)}

# each switch between node a at 1.5 V and its own output, fully on
SWITCHES = {
    "nmos": "XMN{tag} a vdd {out} 0 sg13_hv_nmos w=1u l=0.45u ng=1",
    "pmos": "XMP{tag} a 0 {out} vdd sg13_hv_pmos w=2u l=0.4u ng=2",
    "tgate": "Xtg{tag} a {out} vdd 0 vdd 0 tgate",
    "tswitch": "Xts{tag} {out} a vdd 0 vdd 0 tswitch",
}


def deck(process, temp, vdd):
    """R_on from a copy held at 1.5 V, and the noise of a copy on 1 pF."""
    lines = [
        "switch on-state noise",
        f".lib cornerMOShv.lib mos_{process}",
        f".temp {temp}",
        f".include {NETLISTS / 'tgate.spice'}",
        f".include {NETLISTS / 'tswitch.spice'}",
        f"Vdd vdd 0 {vdd}",
        "Vin a 0 dc 1.5 ac 1",
    ]
    control = [".control", "set num_threads=1", "ac lin 1 1 1"]
    for name, line in SWITCHES.items():
        lines += [line.format(tag="r" + name, out="r" + name), f"Vr{name} r{name} 0 dc 1.5"]
        lines += [line.format(tag="c" + name, out="c" + name), f"Cc{name} c{name} 0 1p"]
        control += [f"let ron_{name} = 1/mag(i(vr{name}))", f"print ron_{name}"]
    for name in SWITCHES:
        control += [
            f"noise v(c{name}) vin dec 20 1k 1e12",
            f"let total_{name} = onoise_total",
            f"print total_{name}",
            "setplot previous",
            f"let low_{name} = onoise_spectrum[0]",
            f"print low_{name}",
        ]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def main():
    print("corner | switch | R_on (kohm) | density at 1 kHz / sqrt(4kT R_on) | total / sqrt(kT/1 pF)")
    for corner, (process, temp, vdd) in CORNERS.items():
        folder = RUNS / corner
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        shutil.copy(SPICEINIT, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck(process, temp, vdd))
        env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600)
        (folder / "run.log").write_text(done.stdout + done.stderr)
        values = dict(re.findall(r"(?m)^(\w+) = (\S+)", done.stdout))
        kelvin = temp + 273.15
        for name in SWITCHES:
            ron, total, low = (float(values[f"{kind}_{name}"]) for kind in ("ron", "total", "low"))
            density = low / math.sqrt(4 * BOLTZMANN * kelvin * ron)
            sampled = total / math.sqrt(BOLTZMANN * kelvin / 1e-12)
            print(f"{corner} | {name} | {ron / 1e3:.2f} | {density:.4f} | {sampled:.4f}")


if __name__ == "__main__":
    main()
