# OTA devices against ngspice

`make check-ota` (`skold check-ota`) writes this page into build/doc/, and `make reports` copies it here. signoff compares the copy with each fresh build. The check holds each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op at every corner of the spec (tt, ss_hot, ff_cold), and compares gm, gds and Cgg of every device with what `skold size` predicted from the tables at the same width and current. A figure passes within 10 %. A device is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in build/sizing.json.

## ota1

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.500 | 10.33 | 67.2 |
| ss_hot | 1.500 | 10.32 | 67.0 |
| ff_cold | 1.500 | 10.34 | 67.1 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 6.0325e-5 | 6.0074e-5 | 0.4 % |
| M1 | tt | gds | 3.7892e-7 | 3.7716e-7 | 0.5 % |
| M1 | tt | cgg | 4.8526e-14 | 4.8464e-14 | 0.1 % |
| M2 | tt | gm | 6.0325e-5 | 5.9720e-5 | 1.0 % |
| M2 | tt | gds | 3.7892e-7 | 3.7454e-7 | 1.2 % |
| M2 | tt | cgg | 4.8526e-14 | 4.8391e-14 | 0.3 % |
| M3 | tt | gm | 5.9936e-6 | 5.9605e-6 | 0.6 % |
| M3 | tt | gds | 4.4035e-9 | 4.3020e-9 | 2.4 % |
| M3 | tt | cgg | 1.7226e-14 | 1.7211e-14 | 0.1 % |
| M4 | tt | gm | 5.9936e-6 | 5.8072e-6 | 3.2 % |
| M4 | tt | gds | 4.4035e-9 | 4.1483e-9 | 6.2 % |
| M4 | tt | cgg | 1.7226e-14 | 1.7151e-14 | 0.4 % |
| M5 | tt | gm | 6.0072e-6 | 5.8495e-6 | 2.7 % |
| M5 | tt | gds | 2.0929e-9 | 1.9483e-9 | 7.4 % |
| M5 | tt | cgg | 1.7173e-14 | 1.7111e-14 | 0.4 % |
| M6 | tt | gm | 6.0029e-6 | 5.9886e-6 | 0.2 % |
| M6 | tt | gds | 2.3664e-9 | 2.3478e-9 | 0.8 % |
| M6 | tt | cgg | 1.7190e-14 | 1.7183e-14 | 0.0 % |
| MBP | tt | gm | 4.8122e-6 | 4.8125e-6 | 0.0 % |
| MBP | tt | gds | 4.9881e-9 | 4.8461e-9 | 2.9 % |
| MBP | tt | cgg | 1.0737e-14 | 1.0736e-14 | 0.0 % |
| ML3 | tt | gm | 9.6126e-6 | 9.6054e-6 | 0.1 % |
| ML3 | tt | gds | 1.6301e-8 | 1.5544e-8 | 4.9 % |
| ML3 | tt | cgg | 2.1499e-14 | 2.1496e-14 | 0.0 % |
| ML4 | tt | gm | 9.6126e-6 | 9.6050e-6 | 0.1 % |
| ML4 | tt | gds | 1.6301e-8 | 1.5669e-8 | 4.0 % |
| ML4 | tt | cgg | 2.1499e-14 | 2.1496e-14 | 0.0 % |
| M7 | tt | gm | 8.3889e-6 | 8.1364e-6 | 3.1 % |
| M7 | tt | gds | 3.6968e-8 | 3.5598e-8 | 3.8 % |
| M7 | tt | cgg | 2.9207e-14 | 2.9052e-14 | 0.5 % |
| M8 | tt | gm | 8.4562e-6 | 8.4190e-6 | 0.4 % |
| M8 | tt | gds | 2.2453e-8 | 2.2195e-8 | 1.2 % |
| M8 | tt | cgg | 2.9019e-14 | 2.9005e-14 | 0.0 % |
| MBN | tt | gm | 1.5994e-5 | 1.5962e-5 | 0.2 % |
| MBN | tt | gds | 1.1945e-7 | 1.1766e-7 | 1.5 % |
| MBN | tt | cgg | 1.0266e-14 | 1.0236e-14 | 0.3 % |
| M0 | tt | gm | 4.7918e-5 | 4.7609e-5 | 0.6 % |
| M0 | tt | gds | 4.0772e-7 | 3.9885e-7 | 2.2 % |
| M0 | tt | cgg | 2.9965e-14 | 2.9927e-14 | 0.1 % |
| M1 | ss_hot | gm | 5.1653e-5 | 5.1446e-5 | 0.4 % |
| M1 | ss_hot | gds | 3.3032e-7 | 3.2852e-7 | 0.6 % |
| M1 | ss_hot | cgg | 4.6029e-14 | 4.5927e-14 | 0.2 % |
| M2 | ss_hot | gm | 5.1653e-5 | 5.1178e-5 | 0.9 % |
| M2 | ss_hot | gds | 3.3032e-7 | 3.2641e-7 | 1.2 % |
| M2 | ss_hot | cgg | 4.6029e-14 | 4.5865e-14 | 0.4 % |
| M3 | ss_hot | gm | 5.1503e-6 | 5.1069e-6 | 0.9 % |
| M3 | ss_hot | gds | 4.3233e-9 | 4.2019e-9 | 2.9 % |
| M3 | ss_hot | cgg | 1.6566e-14 | 1.6544e-14 | 0.1 % |
| M4 | ss_hot | gm | 5.1503e-6 | 4.9917e-6 | 3.2 % |
| M4 | ss_hot | gds | 4.3233e-9 | 4.0723e-9 | 6.2 % |
| M4 | ss_hot | cgg | 1.6566e-14 | 1.6493e-14 | 0.4 % |
| M5 | ss_hot | gm | 5.1613e-6 | 5.0233e-6 | 2.7 % |
| M5 | ss_hot | gds | 1.9261e-9 | 1.8338e-9 | 5.0 % |
| M5 | ss_hot | cgg | 1.6521e-14 | 1.6459e-14 | 0.4 % |
| M6 | ss_hot | gm | 5.1570e-6 | 5.1251e-6 | 0.6 % |
| M6 | ss_hot | gds | 2.5607e-9 | 2.5132e-9 | 1.9 % |
| M6 | ss_hot | cgg | 1.6539e-14 | 1.6524e-14 | 0.1 % |
| MBP | ss_hot | gm | 4.1727e-6 | 4.1731e-6 | 0.0 % |
| MBP | ss_hot | gds | 4.8299e-9 | 4.7014e-9 | 2.7 % |
| MBP | ss_hot | cgg | 1.0367e-14 | 1.0366e-14 | 0.0 % |
| ML3 | ss_hot | gm | 8.3312e-6 | 8.3252e-6 | 0.1 % |
| ML3 | ss_hot | gds | 1.8215e-8 | 1.6865e-8 | 8.0 % |
| ML3 | ss_hot | cgg | 2.0767e-14 | 2.0761e-14 | 0.0 % |
| ML4 | ss_hot | gm | 8.3312e-6 | 8.3248e-6 | 0.1 % |
| ML4 | ss_hot | gds | 1.8215e-8 | 1.7030e-8 | 7.0 % |
| ML4 | ss_hot | cgg | 2.0767e-14 | 2.0761e-14 | 0.0 % |
| M7 | ss_hot | gm | 7.2956e-6 | 7.0739e-6 | 3.1 % |
| M7 | ss_hot | gds | 3.1286e-8 | 3.0124e-8 | 3.9 % |
| M7 | ss_hot | cgg | 2.7704e-14 | 2.7545e-14 | 0.6 % |
| M8 | ss_hot | gm | 7.3464e-6 | 7.2898e-6 | 0.8 % |
| M8 | ss_hot | gds | 1.8991e-8 | 1.8677e-8 | 1.7 % |
| M8 | ss_hot | cgg | 2.7549e-14 | 2.7503e-14 | 0.2 % |
| MBN | ss_hot | gm | 1.3868e-5 | 1.3846e-5 | 0.2 % |
| MBN | ss_hot | gds | 1.0318e-7 | 1.0167e-7 | 1.5 % |
| MBN | ss_hot | cgg | 9.8564e-15 | 9.8249e-15 | 0.3 % |
| M0 | ss_hot | gm | 4.1527e-5 | 4.1264e-5 | 0.6 % |
| M0 | ss_hot | gds | 3.6697e-7 | 3.5823e-7 | 2.4 % |
| M0 | ss_hot | cgg | 2.8745e-14 | 2.8702e-14 | 0.1 % |
| M1 | ff_cold | gm | 7.2128e-5 | 7.1837e-5 | 0.4 % |
| M1 | ff_cold | gds | 4.5447e-7 | 4.5363e-7 | 0.2 % |
| M1 | ff_cold | cgg | 5.2659e-14 | 5.2648e-14 | 0.0 % |
| M2 | ff_cold | gm | 7.2128e-5 | 7.1346e-5 | 1.1 % |
| M2 | ff_cold | gds | 4.5447e-7 | 4.5009e-7 | 1.0 % |
| M2 | ff_cold | cgg | 5.2659e-14 | 5.2558e-14 | 0.2 % |
| M3 | ff_cold | gm | 7.2140e-6 | 7.2170e-6 | 0.0 % |
| M3 | ff_cold | gds | 4.5651e-9 | 4.5011e-9 | 1.4 % |
| M3 | ff_cold | cgg | 1.8088e-14 | 1.8088e-14 | 0.0 % |
| M4 | ff_cold | gm | 7.2140e-6 | 6.9966e-6 | 3.1 % |
| M4 | ff_cold | gds | 4.5651e-9 | 4.3068e-9 | 6.0 % |
| M4 | ff_cold | cgg | 1.8088e-14 | 1.8017e-14 | 0.4 % |
| M5 | ff_cold | gm | 7.2341e-6 | 7.0560e-6 | 2.5 % |
| M5 | ff_cold | gds | 2.6108e-9 | 2.4815e-9 | 5.2 % |
| M5 | ff_cold | cgg | 1.8026e-14 | 1.7970e-14 | 0.3 % |
| M6 | ff_cold | gm | 7.2282e-6 | 7.2592e-6 | 0.4 % |
| M6 | ff_cold | gds | 2.3303e-9 | 2.3446e-9 | 0.6 % |
| M6 | ff_cold | cgg | 1.8042e-14 | 1.8052e-14 | 0.1 % |
| MBP | ff_cold | gm | 5.7120e-6 | 5.7124e-6 | 0.0 % |
| MBP | ff_cold | gds | 5.1768e-9 | 5.0366e-9 | 2.8 % |
| MBP | ff_cold | cgg | 1.1165e-14 | 1.1164e-14 | 0.0 % |
| ML3 | ff_cold | gm | 1.1414e-5 | 1.1406e-5 | 0.1 % |
| ML3 | ff_cold | gds | 1.5200e-8 | 1.4711e-8 | 3.3 % |
| ML3 | ff_cold | cgg | 2.2350e-14 | 2.2348e-14 | 0.0 % |
| ML4 | ff_cold | gm | 1.1414e-5 | 1.1406e-5 | 0.1 % |
| ML4 | ff_cold | gds | 1.5200e-8 | 1.4817e-8 | 2.6 % |
| ML4 | ff_cold | cgg | 2.2350e-14 | 2.2348e-14 | 0.0 % |
| M7 | ff_cold | gm | 9.7226e-6 | 9.4536e-6 | 2.8 % |
| M7 | ff_cold | gds | 4.5760e-8 | 4.4218e-8 | 3.5 % |
| M7 | ff_cold | cgg | 3.1475e-14 | 3.1337e-14 | 0.4 % |
| M8 | ff_cold | gm | 9.8089e-6 | 9.8342e-6 | 0.3 % |
| M8 | ff_cold | gds | 2.7486e-8 | 2.7413e-8 | 0.3 % |
| M8 | ff_cold | cgg | 3.1249e-14 | 3.1277e-14 | 0.1 % |
| MBN | ff_cold | gm | 1.8626e-5 | 1.8576e-5 | 0.3 % |
| MBN | ff_cold | gds | 1.4213e-7 | 1.3989e-7 | 1.6 % |
| MBN | ff_cold | cgg | 1.0802e-14 | 1.0772e-14 | 0.3 % |
| M0 | ff_cold | gm | 5.5835e-5 | 5.5468e-5 | 0.7 % |
| M0 | ff_cold | gds | 4.6655e-7 | 4.5672e-7 | 2.2 % |
| M0 | ff_cold | cgg | 3.1563e-14 | 3.1532e-14 | 0.1 % |

Worst error of each figure:

- tt gm: 3.2 % (M4)
- tt gds: 7.4 % (M5)
- tt cgg: 0.5 % (M7)
- ss_hot gm: 3.2 % (M4)
- ss_hot gds: 8.0 % (ML3)
- ss_hot cgg: 0.6 % (M7)
- ff_cold gm: 3.1 % (M4)
- ff_cold gds: 6.0 % (M4)
- ff_cold cgg: 0.4 % (M7)

## ota2

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.499 | 2.70 | 65.2 |
| ss_hot | 1.499 | 2.70 | 65.2 |
| ff_cold | 1.499 | 2.70 | 64.9 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 1.0848e-5 | 1.0872e-5 | 0.2 % |
| M1 | tt | gds | 1.8221e-8 | 1.8154e-8 | 0.4 % |
| M1 | tt | cgg | 9.1834e-14 | 9.1858e-14 | 0.0 % |
| M2 | tt | gm | 1.0848e-5 | 1.0791e-5 | 0.5 % |
| M2 | tt | gds | 1.8221e-8 | 1.7983e-8 | 1.3 % |
| M2 | tt | cgg | 9.1834e-14 | 9.1680e-14 | 0.2 % |
| M3 | tt | gm | 4.1971e-6 | 4.2245e-6 | 0.6 % |
| M3 | tt | gds | 1.1474e-9 | 1.1420e-9 | 0.5 % |
| M3 | tt | cgg | 1.9010e-13 | 1.9040e-13 | 0.2 % |
| M4 | tt | gm | 4.1971e-6 | 4.1635e-6 | 0.8 % |
| M4 | tt | gds | 1.1474e-9 | 1.1198e-9 | 2.5 % |
| M4 | tt | cgg | 1.9010e-13 | 1.8987e-13 | 0.1 % |
| M5 | tt | gm | 4.2022e-6 | 4.1787e-6 | 0.6 % |
| M5 | tt | gds | 4.5289e-10 | 4.1357e-10 | 9.5 % |
| M5 | tt | cgg | 1.8973e-13 | 1.8960e-13 | 0.1 % |
| M6 | tt | gm | 4.2006e-6 | 4.2351e-6 | 0.8 % |
| M6 | tt | gds | 4.7175e-10 | 4.7471e-10 | 0.6 % |
| M6 | tt | cgg | 1.8984e-13 | 1.9021e-13 | 0.2 % |
| MBP | tt | gm | 2.3980e-6 | 2.3985e-6 | 0.0 % |
| MBP | tt | gds | 1.0071e-9 | 9.9926e-10 | 0.8 % |
| MBP | tt | cgg | 4.8192e-14 | 4.8190e-14 | 0.0 % |
| ML3 | tt | gm | 2.3973e-6 | 2.3971e-6 | 0.0 % |
| ML3 | tt | gds | 1.2461e-9 | 1.2228e-9 | 1.9 % |
| ML3 | tt | cgg | 4.8208e-14 | 4.8203e-14 | 0.0 % |
| ML4 | tt | gm | 2.3973e-6 | 2.3971e-6 | 0.0 % |
| ML4 | tt | gds | 1.2461e-9 | 1.2258e-9 | 1.7 % |
| ML4 | tt | cgg | 4.8208e-14 | 4.8204e-14 | 0.0 % |
| M7 | tt | gm | 4.1960e-6 | 4.1721e-6 | 0.6 % |
| M7 | tt | gds | 9.8586e-9 | 9.7857e-9 | 0.7 % |
| M7 | tt | cgg | 6.1736e-14 | 6.1687e-14 | 0.1 % |
| M8 | tt | gm | 4.2150e-6 | 4.2480e-6 | 0.8 % |
| M8 | tt | gds | 5.4818e-9 | 5.4911e-9 | 0.2 % |
| M8 | tt | cgg | 6.1516e-14 | 6.1624e-14 | 0.2 % |
| MBN | tt | gm | 5.9975e-6 | 5.9912e-6 | 0.1 % |
| MBN | tt | gds | 1.1261e-8 | 1.1123e-8 | 1.2 % |
| MBN | tt | cgg | 9.0516e-14 | 9.0420e-14 | 0.1 % |
| M0 | tt | gm | 1.1994e-5 | 1.1978e-5 | 0.1 % |
| M0 | tt | gds | 2.3274e-8 | 2.2898e-8 | 1.6 % |
| M0 | tt | cgg | 1.7995e-13 | 1.7987e-13 | 0.0 % |
| M1 | ss_hot | gm | 9.4209e-6 | 9.4383e-6 | 0.2 % |
| M1 | ss_hot | gds | 1.6186e-8 | 1.6213e-8 | 0.2 % |
| M1 | ss_hot | cgg | 8.6309e-14 | 8.6317e-14 | 0.0 % |
| M2 | ss_hot | gm | 9.4209e-6 | 9.3761e-6 | 0.5 % |
| M2 | ss_hot | gds | 1.6186e-8 | 1.6071e-8 | 0.7 % |
| M2 | ss_hot | cgg | 8.6309e-14 | 8.6166e-14 | 0.2 % |
| M3 | ss_hot | gm | 3.5739e-6 | 3.5951e-6 | 0.6 % |
| M3 | ss_hot | gds | 1.1754e-9 | 1.1704e-9 | 0.4 % |
| M3 | ss_hot | cgg | 1.8243e-13 | 1.8266e-13 | 0.1 % |
| M4 | ss_hot | gm | 3.5739e-6 | 3.5493e-6 | 0.7 % |
| M4 | ss_hot | gds | 1.1754e-9 | 1.1509e-9 | 2.1 % |
| M4 | ss_hot | cgg | 1.8243e-13 | 1.8223e-13 | 0.1 % |
| M5 | ss_hot | gm | 3.5777e-6 | 3.5612e-6 | 0.5 % |
| M5 | ss_hot | gds | 3.8661e-10 | 3.7289e-10 | 3.7 % |
| M5 | ss_hot | cgg | 1.8212e-13 | 1.8200e-13 | 0.1 % |
| M6 | ss_hot | gm | 3.5763e-6 | 3.6026e-6 | 0.7 % |
| M6 | ss_hot | gds | 5.5607e-10 | 5.5618e-10 | 0.0 % |
| M6 | ss_hot | cgg | 1.8224e-13 | 1.8252e-13 | 0.2 % |
| MBP | ss_hot | gm | 2.0722e-6 | 2.0721e-6 | 0.0 % |
| MBP | ss_hot | gds | 1.0103e-9 | 1.0032e-9 | 0.7 % |
| MBP | ss_hot | cgg | 4.6395e-14 | 4.6395e-14 | 0.0 % |
| ML3 | ss_hot | gm | 2.0715e-6 | 2.0707e-6 | 0.0 % |
| ML3 | ss_hot | gds | 1.3015e-9 | 1.2793e-9 | 1.7 % |
| ML3 | ss_hot | cgg | 4.6412e-14 | 4.6410e-14 | 0.0 % |
| ML4 | ss_hot | gm | 2.0715e-6 | 2.0707e-6 | 0.0 % |
| ML4 | ss_hot | gds | 1.3015e-9 | 1.2826e-9 | 1.5 % |
| ML4 | ss_hot | cgg | 4.6412e-14 | 4.6410e-14 | 0.0 % |
| M7 | ss_hot | gm | 3.6647e-6 | 3.6479e-6 | 0.5 % |
| M7 | ss_hot | gds | 8.3757e-9 | 8.3002e-9 | 0.9 % |
| M7 | ss_hot | cgg | 5.8398e-14 | 5.8345e-14 | 0.1 % |
| M8 | ss_hot | gm | 3.6810e-6 | 3.7066e-6 | 0.7 % |
| M8 | ss_hot | gds | 4.6270e-9 | 4.6281e-9 | 0.0 % |
| M8 | ss_hot | cgg | 5.8204e-14 | 5.8291e-14 | 0.1 % |
| MBN | ss_hot | gm | 5.2717e-6 | 5.2667e-6 | 0.1 % |
| MBN | ss_hot | gds | 9.7518e-9 | 9.6243e-9 | 1.3 % |
| MBN | ss_hot | cgg | 8.6262e-14 | 8.6165e-14 | 0.1 % |
| M0 | ss_hot | gm | 1.0542e-5 | 1.0529e-5 | 0.1 % |
| M0 | ss_hot | gds | 2.0319e-8 | 1.9972e-8 | 1.7 % |
| M0 | ss_hot | cgg | 1.7145e-13 | 1.7136e-13 | 0.1 % |
| M1 | ff_cold | gm | 1.2684e-5 | 1.2702e-5 | 0.1 % |
| M1 | ff_cold | gds | 2.1864e-8 | 2.1786e-8 | 0.4 % |
| M1 | ff_cold | cgg | 1.0075e-13 | 1.0086e-13 | 0.1 % |
| M2 | ff_cold | gm | 1.2684e-5 | 1.2592e-5 | 0.7 % |
| M2 | ff_cold | gds | 2.1864e-8 | 2.1556e-8 | 1.4 % |
| M2 | ff_cold | cgg | 1.0075e-13 | 1.0065e-13 | 0.1 % |
| M3 | ff_cold | gm | 5.1222e-6 | 5.1661e-6 | 0.8 % |
| M3 | ff_cold | gds | 1.1300e-9 | 1.1270e-9 | 0.3 % |
| M3 | ff_cold | cgg | 2.0123e-13 | 2.0157e-13 | 0.2 % |
| M4 | ff_cold | gm | 5.1222e-6 | 5.0780e-6 | 0.9 % |
| M4 | ff_cold | gds | 1.1300e-9 | 1.1000e-9 | 2.7 % |
| M4 | ff_cold | cgg | 2.0123e-13 | 2.0093e-13 | 0.2 % |
| M5 | ff_cold | gm | 5.1293e-6 | 5.0987e-6 | 0.6 % |
| M5 | ff_cold | gds | 6.7814e-10 | 6.5855e-10 | 3.0 % |
| M5 | ff_cold | cgg | 2.0081e-13 | 2.0060e-13 | 0.1 % |
| M6 | ff_cold | gm | 5.1265e-6 | 5.1810e-6 | 1.1 % |
| M6 | ff_cold | gds | 4.1940e-10 | 4.2583e-10 | 1.5 % |
| M6 | ff_cold | cgg | 2.0092e-13 | 2.0132e-13 | 0.2 % |
| MBP | ff_cold | gm | 2.8639e-6 | 2.8646e-6 | 0.0 % |
| MBP | ff_cold | gds | 1.0114e-9 | 1.0019e-9 | 0.9 % |
| MBP | ff_cold | cgg | 5.0449e-14 | 5.0447e-14 | 0.0 % |
| ML3 | ff_cold | gm | 2.8633e-6 | 2.8633e-6 | 0.0 % |
| ML3 | ff_cold | gds | 1.2016e-9 | 1.1787e-9 | 1.9 % |
| ML3 | ff_cold | cgg | 5.0462e-14 | 5.0458e-14 | 0.0 % |
| ML4 | ff_cold | gm | 2.8633e-6 | 2.8632e-6 | 0.0 % |
| ML4 | ff_cold | gds | 1.2016e-9 | 1.1814e-9 | 1.7 % |
| ML4 | ff_cold | cgg | 5.0462e-14 | 5.0458e-14 | 0.0 % |
| M7 | ff_cold | gm | 4.8332e-6 | 4.8001e-6 | 0.7 % |
| M7 | ff_cold | gds | 1.2170e-8 | 1.2087e-8 | 0.7 % |
| M7 | ff_cold | cgg | 6.6786e-14 | 6.6741e-14 | 0.1 % |
| M8 | ff_cold | gm | 4.8514e-6 | 4.9004e-6 | 1.0 % |
| M8 | ff_cold | gds | 6.7275e-9 | 6.7533e-9 | 0.4 % |
| M8 | ff_cold | cgg | 6.6550e-14 | 6.6662e-14 | 0.2 % |
| MBN | ff_cold | gm | 6.8334e-6 | 6.8258e-6 | 0.1 % |
| MBN | ff_cold | gds | 1.3344e-8 | 1.3188e-8 | 1.2 % |
| MBN | ff_cold | cgg | 9.6364e-14 | 9.6266e-14 | 0.1 % |
| M0 | ff_cold | gm | 1.3666e-5 | 1.3648e-5 | 0.1 % |
| M0 | ff_cold | gds | 2.7235e-8 | 2.6802e-8 | 1.6 % |
| M0 | ff_cold | cgg | 1.9165e-13 | 1.9156e-13 | 0.0 % |

Worst error of each figure:

- tt gm: 0.8 % (M6)
- tt gds: 9.5 % (M5)
- tt cgg: 0.2 % (M6)
- ss_hot gm: 0.7 % (M6)
- ss_hot gds: 3.7 % (M5)
- ss_hot cgg: 0.2 % (M2)
- ff_cold gm: 1.1 % (M6)
- ff_cold gds: 3.0 % (M5)
- ff_cold cgg: 0.2 % (M6)

