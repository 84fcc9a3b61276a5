# OTA devices against ngspice

`make check-ota` (`skold check-ota`) writes this page into build/doc/, and `make reports` copies it here. signoff compares the copy with each fresh build. The check holds each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op at every corner of the spec (tt, ss_hot, ff_cold), and compares gm, gds and Cgg of every device with what `skold size` predicted from the tables at the same width and current. A figure passes within 10 %. A device is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in build/sizing.json.

## ota1

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.499 | 9.36 | 65.9 |
| ss_hot | 1.499 | 9.36 | 65.8 |
| ff_cold | 1.499 | 9.37 | 65.7 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 5.1214e-5 | 5.1075e-5 | 0.3 % |
| M1 | tt | gds | 2.6154e-7 | 2.6040e-7 | 0.4 % |
| M1 | tt | cgg | 4.8980e-14 | 4.8884e-14 | 0.2 % |
| M2 | tt | gm | 5.1214e-5 | 5.0790e-5 | 0.8 % |
| M2 | tt | gds | 2.6154e-7 | 2.5859e-7 | 1.1 % |
| M2 | tt | cgg | 4.8980e-14 | 4.8819e-14 | 0.3 % |
| M3 | tt | gm | 5.9936e-6 | 6.0122e-6 | 0.3 % |
| M3 | tt | gds | 4.4035e-9 | 4.3543e-9 | 1.1 % |
| M3 | tt | cgg | 1.7226e-14 | 1.7231e-14 | 0.0 % |
| M4 | tt | gm | 5.9936e-6 | 5.8583e-6 | 2.3 % |
| M4 | tt | gds | 4.4035e-9 | 4.1992e-9 | 4.9 % |
| M4 | tt | cgg | 1.7226e-14 | 1.7171e-14 | 0.3 % |
| M5 | tt | gm | 6.0072e-6 | 5.9008e-6 | 1.8 % |
| M5 | tt | gds | 2.0929e-9 | 1.9705e-9 | 6.2 % |
| M5 | tt | cgg | 1.7173e-14 | 1.7131e-14 | 0.2 % |
| M6 | tt | gm | 6.0029e-6 | 6.0404e-6 | 0.6 % |
| M6 | tt | gds | 2.3664e-9 | 2.3764e-9 | 0.4 % |
| M6 | tt | cgg | 1.7190e-14 | 1.7203e-14 | 0.1 % |
| MBP | tt | gm | 4.7996e-6 | 4.7998e-6 | 0.0 % |
| MBP | tt | gds | 3.4775e-9 | 3.3822e-9 | 2.8 % |
| MBP | tt | cgg | 4.4062e-14 | 4.4059e-14 | 0.0 % |
| ML3 | tt | gm | 9.5909e-6 | 9.5856e-6 | 0.1 % |
| ML3 | tt | gds | 1.1409e-8 | 1.0993e-8 | 3.8 % |
| ML3 | tt | cgg | 8.8201e-14 | 8.8190e-14 | 0.0 % |
| ML4 | tt | gm | 9.5909e-6 | 9.5854e-6 | 0.1 % |
| ML4 | tt | gds | 1.1409e-8 | 1.1079e-8 | 3.0 % |
| ML4 | tt | cgg | 8.8201e-14 | 8.8191e-14 | 0.0 % |
| M7 | tt | gm | 8.3889e-6 | 8.2142e-6 | 2.1 % |
| M7 | tt | gds | 3.6968e-8 | 3.6023e-8 | 2.6 % |
| M7 | tt | cgg | 2.9207e-14 | 2.9103e-14 | 0.4 % |
| M8 | tt | gm | 8.4562e-6 | 8.4979e-6 | 0.5 % |
| M8 | tt | gds | 2.2453e-8 | 2.2456e-8 | 0.0 % |
| M8 | tt | cgg | 2.9019e-14 | 2.9055e-14 | 0.1 % |
| MBN | tt | gm | 7.9915e-6 | 7.9840e-6 | 0.1 % |
| MBN | tt | gds | 3.2452e-8 | 3.1956e-8 | 1.5 % |
| MBN | tt | cgg | 2.1668e-14 | 2.1653e-14 | 0.1 % |
| M0 | tt | gm | 4.7912e-5 | 4.7741e-5 | 0.4 % |
| M0 | tt | gds | 2.2561e-7 | 2.2236e-7 | 1.5 % |
| M0 | tt | cgg | 1.2776e-13 | 1.2774e-13 | 0.0 % |
| M1 | ss_hot | gm | 4.4243e-5 | 4.4134e-5 | 0.2 % |
| M1 | ss_hot | gds | 2.3252e-7 | 2.3147e-7 | 0.5 % |
| M1 | ss_hot | cgg | 4.6515e-14 | 4.6398e-14 | 0.3 % |
| M2 | ss_hot | gm | 4.4243e-5 | 4.3917e-5 | 0.7 % |
| M2 | ss_hot | gds | 2.3252e-7 | 2.2996e-7 | 1.1 % |
| M2 | ss_hot | cgg | 4.6515e-14 | 4.6343e-14 | 0.4 % |
| M3 | ss_hot | gm | 5.1503e-6 | 5.1569e-6 | 0.1 % |
| M3 | ss_hot | gds | 4.3233e-9 | 4.2586e-9 | 1.5 % |
| M3 | ss_hot | cgg | 1.6566e-14 | 1.6566e-14 | 0.0 % |
| M4 | ss_hot | gm | 5.1503e-6 | 5.0411e-6 | 2.2 % |
| M4 | ss_hot | gds | 4.3233e-9 | 4.1277e-9 | 4.7 % |
| M4 | ss_hot | cgg | 1.6566e-14 | 1.6515e-14 | 0.3 % |
| M5 | ss_hot | gm | 5.1613e-6 | 5.0729e-6 | 1.7 % |
| M5 | ss_hot | gds | 1.9261e-9 | 1.8590e-9 | 3.6 % |
| M5 | ss_hot | cgg | 1.6521e-14 | 1.6481e-14 | 0.2 % |
| M6 | ss_hot | gm | 5.1570e-6 | 5.1752e-6 | 0.4 % |
| M6 | ss_hot | gds | 2.5607e-9 | 2.5490e-9 | 0.5 % |
| M6 | ss_hot | cgg | 1.6539e-14 | 1.6546e-14 | 0.0 % |
| MBP | ss_hot | gm | 4.1759e-6 | 4.1764e-6 | 0.0 % |
| MBP | ss_hot | gds | 3.3905e-9 | 3.3086e-9 | 2.5 % |
| MBP | ss_hot | cgg | 4.2537e-14 | 4.2535e-14 | 0.0 % |
| ML3 | ss_hot | gm | 8.3426e-6 | 8.3382e-6 | 0.1 % |
| ML3 | ss_hot | gds | 1.2353e-8 | 1.1704e-8 | 5.5 % |
| ML3 | ss_hot | cgg | 8.5168e-14 | 8.5152e-14 | 0.0 % |
| ML4 | ss_hot | gm | 8.3426e-6 | 8.3380e-6 | 0.1 % |
| ML4 | ss_hot | gds | 1.2353e-8 | 1.1805e-8 | 4.6 % |
| ML4 | ss_hot | cgg | 8.5168e-14 | 8.5153e-14 | 0.0 % |
| M7 | ss_hot | gm | 7.2956e-6 | 7.1502e-6 | 2.0 % |
| M7 | ss_hot | gds | 3.1286e-8 | 3.0535e-8 | 2.5 % |
| M7 | ss_hot | cgg | 2.7704e-14 | 2.7601e-14 | 0.4 % |
| M8 | ss_hot | gm | 7.3464e-6 | 7.3672e-6 | 0.3 % |
| M8 | ss_hot | gds | 1.8991e-8 | 1.8929e-8 | 0.3 % |
| M8 | ss_hot | cgg | 2.7549e-14 | 2.7559e-14 | 0.0 % |
| MBN | ss_hot | gm | 6.9920e-6 | 6.9881e-6 | 0.1 % |
| MBN | ss_hot | gds | 2.8200e-8 | 2.7758e-8 | 1.6 % |
| MBN | ss_hot | cgg | 2.0752e-14 | 2.0734e-14 | 0.1 % |
| M0 | ss_hot | gm | 4.1911e-5 | 4.1773e-5 | 0.3 % |
| M0 | ss_hot | gds | 2.0292e-7 | 2.0017e-7 | 1.4 % |
| M0 | ss_hot | cgg | 1.2227e-13 | 1.2224e-13 | 0.0 % |
| M1 | ff_cold | gm | 6.0173e-5 | 6.0001e-5 | 0.3 % |
| M1 | ff_cold | gds | 3.0710e-7 | 3.0652e-7 | 0.2 % |
| M1 | ff_cold | cgg | 5.2862e-14 | 5.2790e-14 | 0.1 % |
| M2 | ff_cold | gm | 6.0173e-5 | 5.9610e-5 | 0.9 % |
| M2 | ff_cold | gds | 3.0710e-7 | 3.0416e-7 | 1.0 % |
| M2 | ff_cold | cgg | 5.2862e-14 | 5.2714e-14 | 0.3 % |
| M3 | ff_cold | gm | 7.2140e-6 | 7.2637e-6 | 0.7 % |
| M3 | ff_cold | gds | 4.5651e-9 | 4.5428e-9 | 0.5 % |
| M3 | ff_cold | cgg | 1.8088e-14 | 1.8102e-14 | 0.1 % |
| M4 | ff_cold | gm | 7.2140e-6 | 7.0429e-6 | 2.4 % |
| M4 | ff_cold | gds | 4.5651e-9 | 4.3473e-9 | 5.0 % |
| M4 | ff_cold | cgg | 1.8088e-14 | 1.8032e-14 | 0.3 % |
| M5 | ff_cold | gm | 7.2341e-6 | 7.1025e-6 | 1.9 % |
| M5 | ff_cold | gds | 2.6108e-9 | 2.5013e-9 | 4.4 % |
| M5 | ff_cold | cgg | 1.8026e-14 | 1.7985e-14 | 0.2 % |
| M6 | ff_cold | gm | 7.2282e-6 | 7.3062e-6 | 1.1 % |
| M6 | ff_cold | gds | 2.3303e-9 | 2.3653e-9 | 1.5 % |
| M6 | ff_cold | cgg | 1.8042e-14 | 1.8067e-14 | 0.1 % |
| MBP | ff_cold | gm | 5.6695e-6 | 5.6702e-6 | 0.0 % |
| MBP | ff_cold | gds | 3.5752e-9 | 3.4767e-9 | 2.8 % |
| MBP | ff_cold | cgg | 4.5831e-14 | 4.5828e-14 | 0.0 % |
| ML3 | ff_cold | gm | 1.1331e-5 | 1.1327e-5 | 0.0 % |
| ML3 | ff_cold | gds | 1.0768e-8 | 1.0445e-8 | 3.1 % |
| ML3 | ff_cold | cgg | 9.1727e-14 | 9.1718e-14 | 0.0 % |
| ML4 | ff_cold | gm | 1.1331e-5 | 1.1327e-5 | 0.0 % |
| ML4 | ff_cold | gds | 1.0768e-8 | 1.0522e-8 | 2.3 % |
| ML4 | ff_cold | cgg | 9.1727e-14 | 9.1719e-14 | 0.0 % |
| M7 | ff_cold | gm | 9.7226e-6 | 9.5212e-6 | 2.1 % |
| M7 | ff_cold | gds | 4.5760e-8 | 4.4601e-8 | 2.6 % |
| M7 | ff_cold | cgg | 3.1475e-14 | 3.1373e-14 | 0.3 % |
| M8 | ff_cold | gm | 9.8089e-6 | 9.9027e-6 | 0.9 % |
| M8 | ff_cold | gds | 2.7486e-8 | 2.7646e-8 | 0.6 % |
| M8 | ff_cold | cgg | 3.1249e-14 | 3.1312e-14 | 0.2 % |
| MBN | ff_cold | gm | 9.1596e-6 | 9.1520e-6 | 0.1 % |
| MBN | ff_cold | gds | 3.8112e-8 | 3.7542e-8 | 1.5 % |
| MBN | ff_cold | cgg | 2.2872e-14 | 2.2856e-14 | 0.1 % |
| M0 | ff_cold | gm | 5.4929e-5 | 5.4752e-5 | 0.3 % |
| M0 | ff_cold | gds | 2.5604e-7 | 2.5206e-7 | 1.6 % |
| M0 | ff_cold | cgg | 1.3497e-13 | 1.3495e-13 | 0.0 % |

Worst error of each figure:

- tt gm: 2.3 % (M4)
- tt gds: 6.2 % (M5)
- tt cgg: 0.4 % (M7)
- ss_hot gm: 2.2 % (M4)
- ss_hot gds: 5.5 % (ML3)
- ss_hot cgg: 0.4 % (M7)
- ff_cold gm: 2.4 % (M4)
- ff_cold gds: 5.0 % (M4)
- ff_cold cgg: 0.3 % (M7)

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

