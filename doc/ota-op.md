# OTA devices against ngspice

This page is written by `make check-ota` (`skold check-ota`). It holds each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op at every locked corner, and compares gm, gds and Cgg of every device with what `skold size` predicted from the tables at the same width and current. A figure passes within 10 %. A device is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in build/sizing.json.

## ota1

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.500 | 10.54 | 65.9 |
| ss_hot | 1.500 | 10.53 | 65.7 |
| ff_cold | 1.500 | 10.55 | 65.9 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 4.5136e-5 | 4.4912e-5 | 0.5 % |
| M1 | tt | gds | 1.7607e-7 | 1.7216e-7 | 2.3 % |
| M1 | tt | cgg | 6.5210e-14 | 6.5463e-14 | 0.4 % |
| M2 | tt | gm | 4.5136e-5 | 4.4720e-5 | 0.9 % |
| M2 | tt | gds | 1.7607e-7 | 1.7120e-7 | 2.8 % |
| M2 | tt | cgg | 6.5210e-14 | 6.5403e-14 | 0.3 % |
| M3 | tt | gm | 5.9884e-6 | 5.9649e-6 | 0.4 % |
| M3 | tt | gds | 4.4112e-9 | 4.3191e-9 | 2.1 % |
| M3 | tt | cgg | 1.7152e-14 | 1.7106e-14 | 0.3 % |
| M4 | tt | gm | 5.9884e-6 | 5.8442e-6 | 2.5 % |
| M4 | tt | gds | 4.4112e-9 | 4.1973e-9 | 5.1 % |
| M4 | tt | cgg | 1.7152e-14 | 1.7059e-14 | 0.5 % |
| M5 | tt | gm | 1.2004e-5 | 1.1770e-5 | 2.0 % |
| M5 | tt | gds | 4.1192e-9 | 3.9038e-9 | 5.5 % |
| M5 | tt | cgg | 3.4202e-14 | 3.4041e-14 | 0.5 % |
| M6 | tt | gm | 1.1996e-5 | 1.1986e-5 | 0.1 % |
| M6 | tt | gds | 4.7702e-9 | 4.7162e-9 | 1.1 % |
| M6 | tt | cgg | 3.4233e-14 | 3.4157e-14 | 0.2 % |
| MBP | tt | gm | 7.1977e-6 | 7.1846e-6 | 0.2 % |
| MBP | tt | gds | 5.6113e-9 | 5.5422e-9 | 1.2 % |
| MBP | tt | cgg | 2.5189e-14 | 2.5151e-14 | 0.1 % |
| ML3 | tt | gm | 1.4389e-5 | 1.4356e-5 | 0.2 % |
| ML3 | tt | gds | 1.3984e-8 | 1.3705e-8 | 2.0 % |
| ML3 | tt | cgg | 5.0403e-14 | 5.0325e-14 | 0.2 % |
| ML4 | tt | gm | 1.4389e-5 | 1.4356e-5 | 0.2 % |
| ML4 | tt | gds | 1.3984e-8 | 1.3772e-8 | 1.5 % |
| ML4 | tt | cgg | 5.0403e-14 | 5.0326e-14 | 0.2 % |
| M7 | tt | gm | 1.1941e-5 | 1.1685e-5 | 2.2 % |
| M7 | tt | gds | 6.5766e-8 | 6.1598e-8 | 6.8 % |
| M7 | tt | cgg | 2.3909e-14 | 2.3950e-14 | 0.2 % |
| M8 | tt | gm | 1.2005e-5 | 1.1965e-5 | 0.3 % |
| M8 | tt | gds | 3.9701e-8 | 3.8322e-8 | 3.6 % |
| M8 | tt | cgg | 2.3796e-14 | 2.3898e-14 | 0.4 % |
| MBN | tt | gm | 8.0173e-6 | 8.0014e-6 | 0.2 % |
| MBN | tt | gds | 3.2925e-8 | 3.1982e-8 | 2.9 % |
| MBN | tt | cgg | 2.1752e-14 | 2.1767e-14 | 0.1 % |
| M0 | tt | gm | 4.8063e-5 | 4.7825e-5 | 0.5 % |
| M0 | tt | gds | 2.3180e-7 | 2.2657e-7 | 2.3 % |
| M0 | tt | cgg | 1.2836e-13 | 1.2841e-13 | 0.0 % |
| M1 | ss_hot | gm | 3.9254e-5 | 3.9119e-5 | 0.3 % |
| M1 | ss_hot | gds | 1.5940e-7 | 1.5591e-7 | 2.2 % |
| M1 | ss_hot | cgg | 6.1934e-14 | 6.2126e-14 | 0.3 % |
| M2 | ss_hot | gm | 3.9254e-5 | 3.8972e-5 | 0.7 % |
| M2 | ss_hot | gds | 1.5940e-7 | 1.5508e-7 | 2.8 % |
| M2 | ss_hot | cgg | 6.1934e-14 | 6.2073e-14 | 0.2 % |
| M3 | ss_hot | gm | 5.1436e-6 | 5.1178e-6 | 0.5 % |
| M3 | ss_hot | gds | 4.3249e-9 | 4.2257e-9 | 2.3 % |
| M3 | ss_hot | cgg | 1.6497e-14 | 1.6447e-14 | 0.3 % |
| M4 | ss_hot | gm | 5.1436e-6 | 5.0265e-6 | 2.3 % |
| M4 | ss_hot | gds | 4.3249e-9 | 4.1225e-9 | 4.9 % |
| M4 | ss_hot | cgg | 1.6497e-14 | 1.6407e-14 | 0.5 % |
| M5 | ss_hot | gm | 1.0308e-5 | 1.0114e-5 | 1.9 % |
| M5 | ss_hot | gds | 3.9563e-9 | 3.7857e-9 | 4.5 % |
| M5 | ss_hot | cgg | 3.2908e-14 | 3.2748e-14 | 0.5 % |
| M6 | ss_hot | gm | 1.0300e-5 | 1.0272e-5 | 0.3 % |
| M6 | ss_hot | gds | 5.1465e-9 | 5.0599e-9 | 1.7 % |
| M6 | ss_hot | cgg | 3.2941e-14 | 3.2853e-14 | 0.3 % |
| MBP | ss_hot | gm | 6.2403e-6 | 6.2311e-6 | 0.1 % |
| MBP | ss_hot | gds | 5.5538e-9 | 5.4654e-9 | 1.6 % |
| MBP | ss_hot | cgg | 2.4287e-14 | 2.4250e-14 | 0.2 % |
| ML3 | ss_hot | gm | 1.2474e-5 | 1.2449e-5 | 0.2 % |
| ML3 | ss_hot | gds | 1.4337e-8 | 1.4014e-8 | 2.3 % |
| ML3 | ss_hot | cgg | 4.8602e-14 | 4.8525e-14 | 0.2 % |
| ML4 | ss_hot | gm | 1.2474e-5 | 1.2449e-5 | 0.2 % |
| ML4 | ss_hot | gds | 1.4337e-8 | 1.4087e-8 | 1.8 % |
| ML4 | ss_hot | cgg | 4.8602e-14 | 4.8526e-14 | 0.2 % |
| M7 | ss_hot | gm | 1.0407e-5 | 1.0198e-5 | 2.0 % |
| M7 | ss_hot | gds | 5.6637e-8 | 5.3034e-8 | 6.8 % |
| M7 | ss_hot | cgg | 2.2841e-14 | 2.2871e-14 | 0.1 % |
| M8 | ss_hot | gm | 1.0458e-5 | 1.0413e-5 | 0.4 % |
| M8 | ss_hot | gds | 3.4204e-8 | 3.2960e-8 | 3.8 % |
| M8 | ss_hot | cgg | 2.2744e-14 | 2.2826e-14 | 0.4 % |
| MBN | ss_hot | gm | 7.0119e-6 | 7.0036e-6 | 0.1 % |
| MBN | ss_hot | gds | 2.8603e-8 | 2.7780e-8 | 3.0 % |
| MBN | ss_hot | cgg | 2.0832e-14 | 2.0843e-14 | 0.1 % |
| M0 | ss_hot | gm | 4.2023e-5 | 4.1849e-5 | 0.4 % |
| M0 | ss_hot | gds | 2.0863e-7 | 2.0440e-7 | 2.1 % |
| M0 | ss_hot | cgg | 1.2285e-13 | 1.2288e-13 | 0.0 % |
| M1 | ff_cold | gm | 5.2433e-5 | 5.2022e-5 | 0.8 % |
| M1 | ff_cold | gds | 2.0359e-7 | 1.9923e-7 | 2.2 % |
| M1 | ff_cold | cgg | 7.0183e-14 | 7.0530e-14 | 0.5 % |
| M2 | ff_cold | gm | 5.2433e-5 | 5.1766e-5 | 1.3 % |
| M2 | ff_cold | gds | 2.0359e-7 | 1.9805e-7 | 2.8 % |
| M2 | ff_cold | cgg | 7.0183e-14 | 7.0463e-14 | 0.4 % |
| M3 | ff_cold | gm | 7.2139e-6 | 7.2013e-6 | 0.2 % |
| M3 | ff_cold | gds | 4.5812e-9 | 4.5014e-9 | 1.8 % |
| M3 | ff_cold | cgg | 1.8007e-14 | 1.7969e-14 | 0.2 % |
| M4 | ff_cold | gm | 7.2139e-6 | 7.0313e-6 | 2.6 % |
| M4 | ff_cold | gds | 4.5812e-9 | 4.3508e-9 | 5.3 % |
| M4 | ff_cold | cgg | 1.8007e-14 | 1.7916e-14 | 0.5 % |
| M5 | ff_cold | gm | 1.4465e-5 | 1.4178e-5 | 2.0 % |
| M5 | ff_cold | gds | 4.9568e-9 | 4.7322e-9 | 4.7 % |
| M5 | ff_cold | cgg | 3.5893e-14 | 3.5739e-14 | 0.4 % |
| M6 | ff_cold | gm | 1.4456e-5 | 1.4487e-5 | 0.2 % |
| M6 | ff_cold | gds | 4.7138e-9 | 4.6903e-9 | 0.5 % |
| M6 | ff_cold | cgg | 3.5922e-14 | 3.5868e-14 | 0.2 % |
| MBP | ff_cold | gm | 8.5485e-6 | 8.5282e-6 | 0.2 % |
| MBP | ff_cold | gds | 5.7105e-9 | 5.6666e-9 | 0.8 % |
| MBP | ff_cold | cgg | 2.6274e-14 | 2.6236e-14 | 0.1 % |
| ML3 | ff_cold | gm | 1.7090e-5 | 1.7043e-5 | 0.3 % |
| ML3 | ff_cold | gds | 1.3802e-8 | 1.3535e-8 | 2.0 % |
| ML3 | ff_cold | cgg | 5.2572e-14 | 5.2492e-14 | 0.2 % |
| ML4 | ff_cold | gm | 1.7090e-5 | 1.7043e-5 | 0.3 % |
| ML4 | ff_cold | gds | 1.3802e-8 | 1.3597e-8 | 1.5 % |
| ML4 | ff_cold | cgg | 5.2572e-14 | 5.2493e-14 | 0.2 % |
| M7 | ff_cold | gm | 1.3808e-5 | 1.3480e-5 | 2.4 % |
| M7 | ff_cold | gds | 7.8885e-8 | 7.3846e-8 | 6.8 % |
| M7 | ff_cold | cgg | 2.5371e-14 | 2.5433e-14 | 0.2 % |
| M8 | ff_cold | gm | 1.3876e-5 | 1.3852e-5 | 0.2 % |
| M8 | ff_cold | gds | 4.7195e-8 | 4.5645e-8 | 3.4 % |
| M8 | ff_cold | cgg | 2.5243e-14 | 2.5369e-14 | 0.5 % |
| MBN | ff_cold | gm | 9.1985e-6 | 9.1713e-6 | 0.3 % |
| MBN | ff_cold | gds | 3.8707e-8 | 3.7574e-8 | 3.0 % |
| MBN | ff_cold | cgg | 2.2961e-14 | 2.2978e-14 | 0.1 % |
| M0 | ff_cold | gm | 5.5156e-5 | 5.4844e-5 | 0.6 % |
| M0 | ff_cold | gds | 2.6317e-7 | 2.5657e-7 | 2.6 % |
| M0 | ff_cold | cgg | 1.3560e-13 | 1.3567e-13 | 0.1 % |

Worst error of each figure:

- tt gm: 2.5 % (M4)
- tt gds: 6.8 % (M7)
- tt cgg: 0.5 % (M4)
- ss_hot gm: 2.3 % (M4)
- ss_hot gds: 6.8 % (M7)
- ss_hot cgg: 0.5 % (M4)
- ff_cold gm: 2.6 % (M4)
- ff_cold gds: 6.8 % (M7)
- ff_cold cgg: 0.5 % (M4)

## ota2

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.499 | 2.70 | 65.2 |
| ss_hot | 1.499 | 2.70 | 65.1 |
| ff_cold | 1.499 | 2.70 | 64.9 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 1.0850e-5 | 1.0872e-5 | 0.2 % |
| M1 | tt | gds | 1.8481e-8 | 1.8155e-8 | 1.8 % |
| M1 | tt | cgg | 9.1677e-14 | 9.1858e-14 | 0.2 % |
| M2 | tt | gm | 1.0850e-5 | 1.0791e-5 | 0.5 % |
| M2 | tt | gds | 1.8481e-8 | 1.7984e-8 | 2.8 % |
| M2 | tt | cgg | 9.1677e-14 | 9.1681e-14 | 0.0 % |
| M3 | tt | gm | 4.1999e-6 | 4.2201e-6 | 0.5 % |
| M3 | tt | gds | 1.1470e-9 | 1.1417e-9 | 0.5 % |
| M3 | tt | cgg | 1.8986e-13 | 1.8983e-13 | 0.0 % |
| M4 | tt | gm | 4.1999e-6 | 4.1593e-6 | 1.0 % |
| M4 | tt | gds | 1.1470e-9 | 1.1195e-9 | 2.5 % |
| M4 | tt | cgg | 1.8986e-13 | 1.8931e-13 | 0.3 % |
| M5 | tt | gm | 4.2050e-6 | 4.1744e-6 | 0.7 % |
| M5 | tt | gds | 4.5671e-10 | 4.1324e-10 | 10.5 % **miss** |
| M5 | tt | cgg | 1.8950e-13 | 1.8904e-13 | 0.2 % |
| M6 | tt | gm | 4.2033e-6 | 4.2307e-6 | 0.6 % |
| M6 | tt | gds | 4.7437e-10 | 4.7469e-10 | 0.1 % |
| M6 | tt | cgg | 1.8960e-13 | 1.8964e-13 | 0.0 % |
| MBP | tt | gm | 2.3990e-6 | 2.3947e-6 | 0.2 % |
| MBP | tt | gds | 1.0060e-9 | 9.9883e-10 | 0.7 % |
| MBP | tt | cgg | 4.8095e-14 | 4.8014e-14 | 0.2 % |
| ML3 | tt | gm | 2.3983e-6 | 2.3933e-6 | 0.2 % |
| ML3 | tt | gds | 1.2442e-9 | 1.2227e-9 | 1.8 % |
| ML3 | tt | cgg | 4.8111e-14 | 4.8028e-14 | 0.2 % |
| ML4 | tt | gm | 2.3983e-6 | 2.3933e-6 | 0.2 % |
| ML4 | tt | gds | 1.2442e-9 | 1.2256e-9 | 1.5 % |
| ML4 | tt | cgg | 4.8111e-14 | 4.8028e-14 | 0.2 % |
| M7 | tt | gm | 4.1842e-6 | 4.1584e-6 | 0.6 % |
| M7 | tt | gds | 9.8708e-9 | 9.7898e-9 | 0.8 % |
| M7 | tt | cgg | 6.1207e-14 | 6.1148e-14 | 0.1 % |
| M8 | tt | gm | 4.2032e-6 | 4.2340e-6 | 0.7 % |
| M8 | tt | gds | 5.4945e-9 | 5.4923e-9 | 0.0 % |
| M8 | tt | cgg | 6.0987e-14 | 6.1085e-14 | 0.2 % |
| MBN | tt | gm | 6.0051e-6 | 6.0136e-6 | 0.1 % |
| MBN | tt | gds | 1.1489e-8 | 1.1143e-8 | 3.1 % |
| MBN | tt | cgg | 9.1132e-14 | 9.1254e-14 | 0.1 % |
| M0 | tt | gm | 1.2009e-5 | 1.2023e-5 | 0.1 % |
| M0 | tt | gds | 2.3697e-8 | 2.2912e-8 | 3.4 % |
| M0 | tt | cgg | 1.8130e-13 | 1.8153e-13 | 0.1 % |
| M1 | ss_hot | gm | 9.4144e-6 | 9.4384e-6 | 0.3 % |
| M1 | ss_hot | gds | 1.6414e-8 | 1.6215e-8 | 1.2 % |
| M1 | ss_hot | cgg | 8.6205e-14 | 8.6317e-14 | 0.1 % |
| M2 | ss_hot | gm | 9.4144e-6 | 9.3762e-6 | 0.4 % |
| M2 | ss_hot | gds | 1.6414e-8 | 1.6073e-8 | 2.1 % |
| M2 | ss_hot | cgg | 8.6205e-14 | 8.6167e-14 | 0.0 % |
| M3 | ss_hot | gm | 3.5752e-6 | 3.5915e-6 | 0.5 % |
| M3 | ss_hot | gds | 1.1739e-9 | 1.1700e-9 | 0.3 % |
| M3 | ss_hot | cgg | 1.8223e-13 | 1.8212e-13 | 0.1 % |
| M4 | ss_hot | gm | 3.5752e-6 | 3.5458e-6 | 0.8 % |
| M4 | ss_hot | gds | 1.1739e-9 | 1.1506e-9 | 2.0 % |
| M4 | ss_hot | cgg | 1.8223e-13 | 1.8169e-13 | 0.3 % |
| M5 | ss_hot | gm | 3.5790e-6 | 3.5576e-6 | 0.6 % |
| M5 | ss_hot | gds | 3.8940e-10 | 3.7289e-10 | 4.4 % |
| M5 | ss_hot | cgg | 1.8191e-13 | 1.8146e-13 | 0.3 % |
| M6 | ss_hot | gm | 3.5776e-6 | 3.5990e-6 | 0.6 % |
| M6 | ss_hot | gds | 5.5758e-10 | 5.5617e-10 | 0.3 % |
| M6 | ss_hot | cgg | 1.8203e-13 | 1.8198e-13 | 0.0 % |
| MBP | ss_hot | gm | 2.0724e-6 | 2.0689e-6 | 0.2 % |
| MBP | ss_hot | gds | 1.0086e-9 | 1.0027e-9 | 0.6 % |
| MBP | ss_hot | cgg | 4.6304e-14 | 4.6226e-14 | 0.2 % |
| ML3 | ss_hot | gm | 2.0717e-6 | 2.0674e-6 | 0.2 % |
| ML3 | ss_hot | gds | 1.2986e-9 | 1.2791e-9 | 1.5 % |
| ML3 | ss_hot | cgg | 4.6321e-14 | 4.6241e-14 | 0.2 % |
| ML4 | ss_hot | gm | 2.0717e-6 | 2.0674e-6 | 0.2 % |
| ML4 | ss_hot | gds | 1.2986e-9 | 1.2824e-9 | 1.3 % |
| ML4 | ss_hot | cgg | 4.6321e-14 | 4.6242e-14 | 0.2 % |
| M7 | ss_hot | gm | 3.6548e-6 | 3.6363e-6 | 0.5 % |
| M7 | ss_hot | gds | 8.3874e-9 | 8.3060e-9 | 1.0 % |
| M7 | ss_hot | cgg | 5.7901e-14 | 5.7840e-14 | 0.1 % |
| M8 | ss_hot | gm | 3.6707e-6 | 3.6948e-6 | 0.7 % |
| M8 | ss_hot | gds | 4.6388e-9 | 4.6305e-9 | 0.2 % |
| M8 | ss_hot | cgg | 5.7711e-14 | 5.7786e-14 | 0.1 % |
| MBN | ss_hot | gm | 5.2787e-6 | 5.2864e-6 | 0.1 % |
| MBN | ss_hot | gds | 9.9497e-9 | 9.6409e-9 | 3.2 % |
| MBN | ss_hot | cgg | 8.6841e-14 | 8.6953e-14 | 0.1 % |
| M0 | ss_hot | gm | 1.0556e-5 | 1.0568e-5 | 0.1 % |
| M0 | ss_hot | gds | 2.0680e-8 | 1.9977e-8 | 3.5 % |
| M0 | ss_hot | cgg | 1.7271e-13 | 1.7293e-13 | 0.1 % |
| M1 | ff_cold | gm | 1.2697e-5 | 1.2702e-5 | 0.0 % |
| M1 | ff_cold | gds | 2.2203e-8 | 2.1787e-8 | 1.9 % |
| M1 | ff_cold | cgg | 1.0053e-13 | 1.0086e-13 | 0.3 % |
| M2 | ff_cold | gm | 1.2697e-5 | 1.2592e-5 | 0.8 % |
| M2 | ff_cold | gds | 2.2203e-8 | 2.1557e-8 | 3.0 % |
| M2 | ff_cold | cgg | 1.0053e-13 | 1.0065e-13 | 0.1 % |
| M3 | ff_cold | gm | 5.1274e-6 | 5.1604e-6 | 0.6 % |
| M3 | ff_cold | gds | 1.1312e-9 | 1.1267e-9 | 0.4 % |
| M3 | ff_cold | cgg | 2.0096e-13 | 2.0096e-13 | 0.0 % |
| M4 | ff_cold | gm | 5.1274e-6 | 5.0725e-6 | 1.1 % |
| M4 | ff_cold | gds | 1.1312e-9 | 1.0998e-9 | 2.9 % |
| M4 | ff_cold | cgg | 2.0096e-13 | 2.0033e-13 | 0.3 % |
| M5 | ff_cold | gm | 5.1352e-6 | 5.0932e-6 | 0.8 % |
| M5 | ff_cold | gds | 6.8413e-10 | 6.5743e-10 | 4.1 % |
| M5 | ff_cold | cgg | 2.0053e-13 | 2.0000e-13 | 0.3 % |
| M6 | ff_cold | gm | 5.1324e-6 | 5.1753e-6 | 0.8 % |
| M6 | ff_cold | gds | 4.2339e-10 | 4.2579e-10 | 0.6 % |
| M6 | ff_cold | cgg | 2.0063e-13 | 2.0072e-13 | 0.0 % |
| MBP | ff_cold | gm | 2.8664e-6 | 2.8599e-6 | 0.2 % |
| MBP | ff_cold | gds | 1.0111e-9 | 1.0016e-9 | 0.9 % |
| MBP | ff_cold | cgg | 5.0345e-14 | 5.0262e-14 | 0.2 % |
| ML3 | ff_cold | gm | 2.8658e-6 | 2.8586e-6 | 0.2 % |
| ML3 | ff_cold | gds | 1.2007e-9 | 1.1786e-9 | 1.9 % |
| ML3 | ff_cold | cgg | 5.0358e-14 | 5.0273e-14 | 0.2 % |
| ML4 | ff_cold | gm | 2.8658e-6 | 2.8586e-6 | 0.2 % |
| ML4 | ff_cold | gds | 1.2007e-9 | 1.1813e-9 | 1.6 % |
| ML4 | ff_cold | cgg | 5.0358e-14 | 5.0273e-14 | 0.2 % |
| M7 | ff_cold | gm | 4.8195e-6 | 4.7836e-6 | 0.7 % |
| M7 | ff_cold | gds | 1.2184e-8 | 1.2085e-8 | 0.8 % |
| M7 | ff_cold | cgg | 6.6200e-14 | 6.6144e-14 | 0.1 % |
| M8 | ff_cold | gm | 4.8401e-6 | 4.8834e-6 | 0.9 % |
| M8 | ff_cold | gds | 6.7412e-9 | 6.7517e-9 | 0.2 % |
| M8 | ff_cold | cgg | 6.5951e-14 | 6.6065e-14 | 0.2 % |
| MBN | ff_cold | gm | 6.8420e-6 | 6.8515e-6 | 0.1 % |
| MBN | ff_cold | gds | 1.3615e-8 | 1.3217e-8 | 3.0 % |
| MBN | ff_cold | cgg | 9.7034e-14 | 9.7168e-14 | 0.1 % |
| M0 | ff_cold | gm | 1.3683e-5 | 1.3700e-5 | 0.1 % |
| M0 | ff_cold | gds | 2.7743e-8 | 2.6830e-8 | 3.4 % |
| M0 | ff_cold | cgg | 1.9309e-13 | 1.9336e-13 | 0.1 % |

Worst error of each figure:

- tt gm: 1.0 % (M4)
- tt gds: 10.5 % (M5)
- tt cgg: 0.3 % (M4)
- ss_hot gm: 0.8 % (M4)
- ss_hot gds: 4.4 % (M5)
- ss_hot cgg: 0.3 % (M4)
- ff_cold gm: 1.1 % (M4)
- ff_cold gds: 4.1 % (M5)
- ff_cold cgg: 0.3 % (M1)

