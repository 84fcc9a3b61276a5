# OTA devices against ngspice

`make check-ota` (`skold check-ota`) writes this page into build/doc/, and `make reports` copies it here. signoff compares the copy with each fresh build. The check holds each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op at every corner of the spec (tt, ss_hot, ff_cold), and compares gm, gds and Cgg of every device with what `skold size` predicted from the tables at the same width and current. A figure passes within 10 %. A device is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in build/sizing.json.

## ota1

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.499 | 11.68 | 65.6 |
| ss_hot | 1.499 | 11.67 | 65.4 |
| ff_cold | 1.499 | 11.70 | 65.6 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 6.0324e-5 | 6.0111e-5 | 0.4 % |
| M1 | tt | gds | 3.7894e-7 | 3.7746e-7 | 0.4 % |
| M1 | tt | cgg | 4.8526e-14 | 4.8472e-14 | 0.1 % |
| M2 | tt | gm | 6.0324e-5 | 5.9681e-5 | 1.1 % |
| M2 | tt | gds | 3.7894e-7 | 3.7430e-7 | 1.2 % |
| M2 | tt | cgg | 4.8526e-14 | 4.8384e-14 | 0.3 % |
| M3 | tt | gm | 7.4964e-6 | 7.4773e-6 | 0.3 % |
| M3 | tt | gds | 5.4863e-9 | 5.3839e-9 | 1.9 % |
| M3 | tt | cgg | 2.1646e-14 | 2.1637e-14 | 0.0 % |
| M4 | tt | gm | 7.4964e-6 | 7.2918e-6 | 2.8 % |
| M4 | tt | gds | 5.4863e-9 | 5.1974e-9 | 5.6 % |
| M4 | tt | cgg | 2.1646e-14 | 2.1564e-14 | 0.4 % |
| M5 | tt | gm | 7.5129e-6 | 7.3445e-6 | 2.3 % |
| M5 | tt | gds | 2.5698e-9 | 2.4021e-9 | 7.0 % |
| M5 | tt | cgg | 2.1580e-14 | 2.1513e-14 | 0.3 % |
| M6 | tt | gm | 7.5078e-6 | 7.5124e-6 | 0.1 % |
| M6 | tt | gds | 2.9181e-9 | 2.9074e-9 | 0.4 % |
| M6 | tt | cgg | 2.1601e-14 | 2.1602e-14 | 0.0 % |
| MBP | tt | gm | 8.9991e-6 | 8.9997e-6 | 0.0 % |
| MBP | tt | gds | 9.5256e-9 | 9.2563e-9 | 2.9 % |
| MBP | tt | cgg | 2.0343e-14 | 2.0341e-14 | 0.0 % |
| ML3 | tt | gm | 8.9878e-6 | 8.9808e-6 | 0.1 % |
| ML3 | tt | gds | 1.5682e-8 | 1.4940e-8 | 5.0 % |
| ML3 | tt | cgg | 2.0368e-14 | 2.0364e-14 | 0.0 % |
| ML4 | tt | gm | 8.9878e-6 | 8.9805e-6 | 0.1 % |
| ML4 | tt | gds | 1.5682e-8 | 1.5057e-8 | 4.2 % |
| ML4 | tt | cgg | 2.0368e-14 | 2.0365e-14 | 0.0 % |
| M7 | tt | gm | 1.0474e-5 | 1.0202e-5 | 2.7 % |
| M7 | tt | gds | 4.4423e-8 | 4.3019e-8 | 3.3 % |
| M7 | tt | cgg | 3.6654e-14 | 3.6424e-14 | 0.6 % |
| M8 | tt | gm | 1.0553e-5 | 1.0542e-5 | 0.1 % |
| M8 | tt | gds | 2.7196e-8 | 2.7001e-8 | 0.7 % |
| M8 | tt | cgg | 3.6426e-14 | 3.6365e-14 | 0.2 % |
| MBN | tt | gm | 1.5994e-5 | 1.5962e-5 | 0.2 % |
| MBN | tt | gds | 1.1945e-7 | 1.1766e-7 | 1.5 % |
| MBN | tt | cgg | 1.0266e-14 | 1.0236e-14 | 0.3 % |
| M0 | tt | gm | 4.7918e-5 | 4.7609e-5 | 0.6 % |
| M0 | tt | gds | 4.0772e-7 | 3.9887e-7 | 2.2 % |
| M0 | tt | cgg | 2.9965e-14 | 2.9927e-14 | 0.1 % |
| M1 | ss_hot | gm | 5.1653e-5 | 5.1475e-5 | 0.3 % |
| M1 | ss_hot | gds | 3.3033e-7 | 3.2875e-7 | 0.5 % |
| M1 | ss_hot | cgg | 4.6030e-14 | 4.5933e-14 | 0.2 % |
| M2 | ss_hot | gm | 5.1653e-5 | 5.1148e-5 | 1.0 % |
| M2 | ss_hot | gds | 3.3033e-7 | 3.2623e-7 | 1.3 % |
| M2 | ss_hot | cgg | 4.6030e-14 | 4.5860e-14 | 0.4 % |
| M3 | ss_hot | gm | 6.4468e-6 | 6.4136e-6 | 0.5 % |
| M3 | ss_hot | gds | 5.3989e-9 | 5.2727e-9 | 2.4 % |
| M3 | ss_hot | cgg | 2.0813e-14 | 2.0796e-14 | 0.1 % |
| M4 | ss_hot | gm | 6.4468e-6 | 6.2737e-6 | 2.8 % |
| M4 | ss_hot | gds | 5.3989e-9 | 5.1149e-9 | 5.6 % |
| M4 | ss_hot | cgg | 2.0813e-14 | 2.0733e-14 | 0.4 % |
| M5 | ss_hot | gm | 6.4606e-6 | 6.3133e-6 | 2.3 % |
| M5 | ss_hot | gds | 2.3721e-9 | 2.2704e-9 | 4.5 % |
| M5 | ss_hot | cgg | 2.0756e-14 | 2.0690e-14 | 0.3 % |
| M6 | ss_hot | gm | 6.4551e-6 | 6.4365e-6 | 0.3 % |
| M6 | ss_hot | gds | 3.1739e-9 | 3.1302e-9 | 1.4 % |
| M6 | ss_hot | cgg | 2.0779e-14 | 2.0770e-14 | 0.0 % |
| MBP | ss_hot | gm | 7.8254e-6 | 7.8260e-6 | 0.0 % |
| MBP | ss_hot | gds | 9.2550e-9 | 9.0102e-9 | 2.7 % |
| MBP | ss_hot | cgg | 1.9639e-14 | 1.9638e-14 | 0.0 % |
| ML3 | ss_hot | gm | 7.8116e-6 | 7.8058e-6 | 0.1 % |
| ML3 | ss_hot | gds | 1.7520e-8 | 1.6209e-8 | 8.1 % |
| ML3 | ss_hot | cgg | 1.9672e-14 | 1.9665e-14 | 0.0 % |
| ML4 | ss_hot | gm | 7.8116e-6 | 7.8054e-6 | 0.1 % |
| ML4 | ss_hot | gds | 1.7520e-8 | 1.6363e-8 | 7.1 % |
| ML4 | ss_hot | cgg | 1.9672e-14 | 1.9666e-14 | 0.0 % |
| M7 | ss_hot | gm | 9.1194e-6 | 8.8821e-6 | 2.7 % |
| M7 | ss_hot | gds | 3.7627e-8 | 3.6448e-8 | 3.2 % |
| M7 | ss_hot | cgg | 3.4757e-14 | 3.4521e-14 | 0.7 % |
| M8 | ss_hot | gm | 9.1795e-6 | 9.1422e-6 | 0.4 % |
| M8 | ss_hot | gds | 2.3035e-8 | 2.2765e-8 | 1.2 % |
| M8 | ss_hot | cgg | 3.4568e-14 | 3.4469e-14 | 0.3 % |
| MBN | ss_hot | gm | 1.3868e-5 | 1.3846e-5 | 0.2 % |
| MBN | ss_hot | gds | 1.0318e-7 | 1.0167e-7 | 1.5 % |
| MBN | ss_hot | cgg | 9.8564e-15 | 9.8249e-15 | 0.3 % |
| M0 | ss_hot | gm | 4.1527e-5 | 4.1264e-5 | 0.6 % |
| M0 | ss_hot | gds | 3.6697e-7 | 3.5825e-7 | 2.4 % |
| M0 | ss_hot | cgg | 2.8745e-14 | 2.8702e-14 | 0.1 % |
| M1 | ff_cold | gm | 7.2127e-5 | 7.1887e-5 | 0.3 % |
| M1 | ff_cold | gds | 4.5447e-7 | 4.5402e-7 | 0.1 % |
| M1 | ff_cold | cgg | 5.2660e-14 | 5.2658e-14 | 0.0 % |
| M2 | ff_cold | gm | 7.2127e-5 | 7.1292e-5 | 1.2 % |
| M2 | ff_cold | gds | 4.5447e-7 | 4.4976e-7 | 1.0 % |
| M2 | ff_cold | cgg | 5.2660e-14 | 5.2551e-14 | 0.2 % |
| M3 | ff_cold | gm | 9.0094e-6 | 9.0350e-6 | 0.3 % |
| M3 | ff_cold | gds | 5.6708e-9 | 5.6108e-9 | 1.1 % |
| M3 | ff_cold | cgg | 2.2735e-14 | 2.2742e-14 | 0.0 % |
| M4 | ff_cold | gm | 9.0094e-6 | 8.7696e-6 | 2.7 % |
| M4 | ff_cold | gds | 5.6708e-9 | 5.3764e-9 | 5.5 % |
| M4 | ff_cold | cgg | 2.2735e-14 | 2.2656e-14 | 0.3 % |
| M5 | ff_cold | gm | 9.0355e-6 | 8.8433e-6 | 2.2 % |
| M5 | ff_cold | gds | 3.2007e-9 | 3.0528e-9 | 4.8 % |
| M5 | ff_cold | cgg | 2.2656e-14 | 2.2596e-14 | 0.3 % |
| M6 | ff_cold | gm | 9.0278e-6 | 9.0874e-6 | 0.7 % |
| M6 | ff_cold | gds | 2.8566e-9 | 2.8827e-9 | 0.9 % |
| M6 | ff_cold | cgg | 2.2677e-14 | 2.2696e-14 | 0.1 % |
| MBP | ff_cold | gm | 1.0638e-5 | 1.0637e-5 | 0.0 % |
| MBP | ff_cold | gds | 9.8496e-9 | 9.5809e-9 | 2.8 % |
| MBP | ff_cold | cgg | 2.1158e-14 | 2.1156e-14 | 0.0 % |
| ML3 | ff_cold | gm | 1.0628e-5 | 1.0619e-5 | 0.1 % |
| ML3 | ff_cold | gds | 1.4605e-8 | 1.4124e-8 | 3.4 % |
| ML3 | ff_cold | cgg | 2.1178e-14 | 2.1176e-14 | 0.0 % |
| ML4 | ff_cold | gm | 1.0628e-5 | 1.0619e-5 | 0.1 % |
| ML4 | ff_cold | gds | 1.4605e-8 | 1.4224e-8 | 2.7 % |
| ML4 | ff_cold | cgg | 2.1178e-14 | 2.1176e-14 | 0.0 % |
| M7 | ff_cold | gm | 1.2114e-5 | 1.1823e-5 | 2.5 % |
| M7 | ff_cold | gds | 5.4867e-8 | 5.3267e-8 | 3.0 % |
| M7 | ff_cold | cgg | 3.9519e-14 | 3.9300e-14 | 0.6 % |
| M8 | ff_cold | gm | 1.2217e-5 | 1.2278e-5 | 0.5 % |
| M8 | ff_cold | gds | 3.3201e-8 | 3.3211e-8 | 0.0 % |
| M8 | ff_cold | cgg | 3.9242e-14 | 3.9224e-14 | 0.0 % |
| MBN | ff_cold | gm | 1.8626e-5 | 1.8576e-5 | 0.3 % |
| MBN | ff_cold | gds | 1.4213e-7 | 1.3989e-7 | 1.6 % |
| MBN | ff_cold | cgg | 1.0802e-14 | 1.0772e-14 | 0.3 % |
| M0 | ff_cold | gm | 5.5835e-5 | 5.5468e-5 | 0.7 % |
| M0 | ff_cold | gds | 4.6656e-7 | 4.5674e-7 | 2.1 % |
| M0 | ff_cold | cgg | 3.1563e-14 | 3.1532e-14 | 0.1 % |

Worst error of each figure:

- tt gm: 2.8 % (M4)
- tt gds: 7.0 % (M5)
- tt cgg: 0.6 % (M7)
- ss_hot gm: 2.8 % (M4)
- ss_hot gds: 8.1 % (ML3)
- ss_hot cgg: 0.7 % (M7)
- ff_cold gm: 2.7 % (M4)
- ff_cold gds: 5.5 % (M4)
- ff_cold cgg: 0.6 % (M7)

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

