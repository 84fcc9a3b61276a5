# On-state noise of the sg13_hv switches

Some kits give a fully-on switch negative or missing thermal noise in ngspice's .noise, so that
every kT/C check built on it reads low. This study holds the kit's sg13_hv_nmos and
sg13_hv_pmos, and the tgate and tswitch of netlists/, against 4kT·R_on once, before the noise
benches rely on them.

## Set-up

You can repeat the table below with

    python3 studies/switch_noise.py

from the top of the repository. It runs ngspice-45 with the kit's HV models (cornerMOShv.lib,
sections mos_tt, mos_ss and mos_ff) at tt (27 °C, 3.3 V), ss_hot (85 °C, 3.0 V) and ff_cold
(−40 °C, 3.6 V), one thread and one run a corner, in build/runs/switch_noise/. Each switch sits
between a source at 1.5 V and its own output, with its gates at the rails. One copy has its
output held at 1.5 V, and R_on is the inverse of its AC current at 1 Hz. A second copy drives
1 pF, and .noise gives the density at 1 kHz and the total from 1 kHz to 1 THz. The single
devices are 1/0.45 µm (nmos) and 2/0.4 µm in two fingers (pmos).

## Results

Each ratio is of rms values: the density at 1 kHz over √(4kT·R_on), and the total over
√(kT/1 pF).

| Corner | Switch | R_on (kΩ) | Density / √(4kT·R_on) | Total / √(kT/C) |
|---|---|---:|---:|---:|
| tt | nmos | 3.07 | 1.0059 | 1.0054 |
| tt | pmos | 15.82 | 1.0028 | 1.0023 |
| tt | tgate | 2.57 | 1.0054 | 1.0043 |
| tt | tswitch | 10.51 | 1.0060 | 1.0054 |
| ss_hot | nmos | 6.51 | 1.0080 | 1.0075 |
| ss_hot | pmos | 16.21 | 1.0033 | 1.0027 |
| ss_hot | tgate | 4.64 | 1.0066 | 1.0056 |
| ss_hot | tswitch | 22.26 | 1.0081 | 1.0075 |
| ff_cold | nmos | 1.65 | 1.0041 | 1.0035 |
| ff_cold | pmos | 14.60 | 1.0022 | 1.0017 |
| ff_cold | tgate | 1.48 | 1.0039 | 1.0027 |
| ff_cold | tswitch | 5.66 | 1.0041 | 1.0035 |

Every switch is within 0.8 % (0.07 dB) of 4kT·R_on and of kT/C. The kit's PSP model gives the
sg13_hv devices a positive channel noise when fully on, so .noise can be trusted for the
sampling checks of the noise benches.
