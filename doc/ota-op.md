# OTA devices against ngspice

`make check-ota` (`skold check-ota`) writes this page into build/doc/, and `make reports` copies it here. signoff compares the copy with each fresh build. The check holds each OTA in unity feedback at its common-mode level with its two bias currents, runs an ngspice .op at every corner of the spec (tt, ss_hot, ff_cold), and compares gm, gds and Cgg of every device with what `skold size` predicted from the tables at the same width and current. A figure passes within 10 %. A device is named in signoff/pending as skold:miss:CELL_op_deviceN when it misses, N being its place in build/sizing.json.

## ota1

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.500 | 10.54 | 65.9 |
| ss_hot | 1.500 | 10.53 | 65.7 |
| ff_cold | 1.500 | 10.55 | 65.8 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 4.5091e-5 | 4.4864e-5 | 0.5 % |
| M1 | tt | gds | 1.7596e-7 | 1.7204e-7 | 2.3 % |
| M1 | tt | cgg | 6.5027e-14 | 6.5281e-14 | 0.4 % |
| M2 | tt | gm | 4.5091e-5 | 4.4672e-5 | 0.9 % |
| M2 | tt | gds | 1.7596e-7 | 1.7109e-7 | 2.8 % |
| M2 | tt | cgg | 6.5027e-14 | 6.5221e-14 | 0.3 % |
| M3 | tt | gm | 6.0048e-6 | 5.9807e-6 | 0.4 % |
| M3 | tt | gds | 4.4152e-9 | 4.3224e-9 | 2.1 % |
| M3 | tt | cgg | 1.7265e-14 | 1.7219e-14 | 0.3 % |
| M4 | tt | gm | 6.0048e-6 | 5.8593e-6 | 2.5 % |
| M4 | tt | gds | 4.4152e-9 | 4.2002e-9 | 5.1 % |
| M4 | tt | cgg | 1.7265e-14 | 1.7172e-14 | 0.5 % |
| M5 | tt | gm | 1.2036e-5 | 1.1801e-5 | 2.0 % |
| M5 | tt | gds | 4.1239e-9 | 3.9059e-9 | 5.6 % |
| M5 | tt | cgg | 3.4428e-14 | 3.4265e-14 | 0.5 % |
| M6 | tt | gm | 1.2028e-5 | 1.2018e-5 | 0.1 % |
| M6 | tt | gds | 4.7726e-9 | 4.7179e-9 | 1.2 % |
| M6 | tt | cgg | 3.4459e-14 | 3.4382e-14 | 0.2 % |
| MBP | tt | gm | 7.1977e-6 | 7.1846e-6 | 0.2 % |
| MBP | tt | gds | 5.6113e-9 | 5.5422e-9 | 1.2 % |
| MBP | tt | cgg | 2.5189e-14 | 2.5151e-14 | 0.1 % |
| ML3 | tt | gm | 1.4389e-5 | 1.4356e-5 | 0.2 % |
| ML3 | tt | gds | 1.3999e-8 | 1.3719e-8 | 2.0 % |
| ML3 | tt | cgg | 5.0403e-14 | 5.0325e-14 | 0.2 % |
| ML4 | tt | gm | 1.4389e-5 | 1.4356e-5 | 0.2 % |
| ML4 | tt | gds | 1.3999e-8 | 1.3786e-8 | 1.5 % |
| ML4 | tt | cgg | 5.0403e-14 | 5.0326e-14 | 0.2 % |
| M7 | tt | gm | 1.2005e-5 | 1.1744e-5 | 2.2 % |
| M7 | tt | gds | 6.5789e-8 | 6.1612e-8 | 6.8 % |
| M7 | tt | cgg | 2.4233e-14 | 2.4274e-14 | 0.2 % |
| M8 | tt | gm | 1.2068e-5 | 1.2027e-5 | 0.3 % |
| M8 | tt | gds | 3.9716e-8 | 3.8332e-8 | 3.6 % |
| M8 | tt | cgg | 2.4118e-14 | 2.4222e-14 | 0.4 % |
| MBN | tt | gm | 8.0002e-6 | 7.9840e-6 | 0.2 % |
| MBN | tt | gds | 3.2922e-8 | 3.1956e-8 | 3.0 % |
| MBN | tt | cgg | 2.1636e-14 | 2.1653e-14 | 0.1 % |
| M0 | tt | gm | 4.7959e-5 | 4.7721e-5 | 0.5 % |
| M0 | tt | gds | 2.3205e-7 | 2.2666e-7 | 2.4 % |
| M0 | tt | cgg | 1.2768e-13 | 1.2774e-13 | 0.0 % |
| M1 | ss_hot | gm | 3.9215e-5 | 3.9078e-5 | 0.3 % |
| M1 | ss_hot | gds | 1.5930e-7 | 1.5581e-7 | 2.2 % |
| M1 | ss_hot | cgg | 6.1762e-14 | 6.1955e-14 | 0.3 % |
| M2 | ss_hot | gm | 3.9215e-5 | 3.8931e-5 | 0.7 % |
| M2 | ss_hot | gds | 1.5930e-7 | 1.5498e-7 | 2.8 % |
| M2 | ss_hot | cgg | 6.1762e-14 | 6.1902e-14 | 0.2 % |
| M3 | ss_hot | gm | 5.1578e-6 | 5.1311e-6 | 0.5 % |
| M3 | ss_hot | gds | 4.3293e-9 | 4.2294e-9 | 2.4 % |
| M3 | ss_hot | cgg | 1.6605e-14 | 1.6555e-14 | 0.3 % |
| M4 | ss_hot | gm | 5.1578e-6 | 5.0394e-6 | 2.4 % |
| M4 | ss_hot | gds | 4.3293e-9 | 4.1258e-9 | 4.9 % |
| M4 | ss_hot | cgg | 1.6605e-14 | 1.6514e-14 | 0.5 % |
| M5 | ss_hot | gm | 1.0336e-5 | 1.0140e-5 | 1.9 % |
| M5 | ss_hot | gds | 3.9573e-9 | 3.7856e-9 | 4.5 % |
| M5 | ss_hot | cgg | 3.3124e-14 | 3.2963e-14 | 0.5 % |
| M6 | ss_hot | gm | 1.0329e-5 | 1.0299e-5 | 0.3 % |
| M6 | ss_hot | gds | 5.1485e-9 | 5.0612e-9 | 1.7 % |
| M6 | ss_hot | cgg | 3.3157e-14 | 3.3069e-14 | 0.3 % |
| MBP | ss_hot | gm | 6.2403e-6 | 6.2311e-6 | 0.1 % |
| MBP | ss_hot | gds | 5.5538e-9 | 5.4654e-9 | 1.6 % |
| MBP | ss_hot | cgg | 2.4287e-14 | 2.4250e-14 | 0.2 % |
| ML3 | ss_hot | gm | 1.2474e-5 | 1.2449e-5 | 0.2 % |
| ML3 | ss_hot | gds | 1.4357e-8 | 1.4032e-8 | 2.3 % |
| ML3 | ss_hot | cgg | 4.8603e-14 | 4.8525e-14 | 0.2 % |
| ML4 | ss_hot | gm | 1.2474e-5 | 1.2449e-5 | 0.2 % |
| ML4 | ss_hot | gds | 1.4357e-8 | 1.4105e-8 | 1.8 % |
| ML4 | ss_hot | cgg | 4.8603e-14 | 4.8526e-14 | 0.2 % |
| M7 | ss_hot | gm | 1.0463e-5 | 1.0251e-5 | 2.1 % |
| M7 | ss_hot | gds | 5.6649e-8 | 5.3041e-8 | 6.8 % |
| M7 | ss_hot | cgg | 2.3148e-14 | 2.3179e-14 | 0.1 % |
| M8 | ss_hot | gm | 1.0512e-5 | 1.0468e-5 | 0.4 % |
| M8 | ss_hot | gds | 3.4209e-8 | 3.2964e-8 | 3.8 % |
| M8 | ss_hot | cgg | 2.3051e-14 | 2.3133e-14 | 0.4 % |
| MBN | ss_hot | gm | 6.9959e-6 | 6.9881e-6 | 0.1 % |
| MBN | ss_hot | gds | 2.8598e-8 | 2.7758e-8 | 3.0 % |
| MBN | ss_hot | cgg | 2.0722e-14 | 2.0734e-14 | 0.1 % |
| M0 | ss_hot | gm | 4.1929e-5 | 4.1755e-5 | 0.4 % |
| M0 | ss_hot | gds | 2.0892e-7 | 2.0454e-7 | 2.1 % |
| M0 | ss_hot | cgg | 1.2221e-13 | 1.2224e-13 | 0.0 % |
| M1 | ff_cold | gm | 5.2373e-5 | 5.1965e-5 | 0.8 % |
| M1 | ff_cold | gds | 2.0346e-7 | 1.9909e-7 | 2.2 % |
| M1 | ff_cold | cgg | 6.9985e-14 | 7.0329e-14 | 0.5 % |
| M2 | ff_cold | gm | 5.2373e-5 | 5.1709e-5 | 1.3 % |
| M2 | ff_cold | gds | 2.0346e-7 | 1.9791e-7 | 2.8 % |
| M2 | ff_cold | cgg | 6.9985e-14 | 7.0262e-14 | 0.4 % |
| M3 | ff_cold | gm | 7.2343e-6 | 7.2207e-6 | 0.2 % |
| M3 | ff_cold | gds | 4.5849e-9 | 4.5044e-9 | 1.8 % |
| M3 | ff_cold | cgg | 1.8126e-14 | 1.8089e-14 | 0.2 % |
| M4 | ff_cold | gm | 7.2343e-6 | 7.0498e-6 | 2.6 % |
| M4 | ff_cold | gds | 4.5849e-9 | 4.3534e-9 | 5.3 % |
| M4 | ff_cold | cgg | 1.8126e-14 | 1.8034e-14 | 0.5 % |
| M5 | ff_cold | gm | 1.4506e-5 | 1.4216e-5 | 2.0 % |
| M5 | ff_cold | gds | 4.9629e-9 | 4.7392e-9 | 4.7 % |
| M5 | ff_cold | cgg | 3.6132e-14 | 3.5976e-14 | 0.4 % |
| M6 | ff_cold | gm | 1.4496e-5 | 1.4526e-5 | 0.2 % |
| M6 | ff_cold | gds | 4.7169e-9 | 4.6925e-9 | 0.5 % |
| M6 | ff_cold | cgg | 3.6161e-14 | 3.6106e-14 | 0.2 % |
| MBP | ff_cold | gm | 8.5485e-6 | 8.5282e-6 | 0.2 % |
| MBP | ff_cold | gds | 5.7105e-9 | 5.6666e-9 | 0.8 % |
| MBP | ff_cold | cgg | 2.6274e-14 | 2.6236e-14 | 0.1 % |
| ML3 | ff_cold | gm | 1.7090e-5 | 1.7043e-5 | 0.3 % |
| ML3 | ff_cold | gds | 1.3813e-8 | 1.3545e-8 | 2.0 % |
| ML3 | ff_cold | cgg | 5.2572e-14 | 5.2492e-14 | 0.2 % |
| ML4 | ff_cold | gm | 1.7090e-5 | 1.7043e-5 | 0.3 % |
| ML4 | ff_cold | gds | 1.3813e-8 | 1.3608e-8 | 1.5 % |
| ML4 | ff_cold | cgg | 5.2572e-14 | 5.2493e-14 | 0.2 % |
| M7 | ff_cold | gm | 1.3875e-5 | 1.3546e-5 | 2.4 % |
| M7 | ff_cold | gds | 7.8915e-8 | 7.3874e-8 | 6.8 % |
| M7 | ff_cold | cgg | 2.5721e-14 | 2.5783e-14 | 0.2 % |
| M8 | ff_cold | gm | 1.3947e-5 | 1.3921e-5 | 0.2 % |
| M8 | ff_cold | gds | 4.7222e-8 | 4.5667e-8 | 3.4 % |
| M8 | ff_cold | cgg | 2.5590e-14 | 2.5719e-14 | 0.5 % |
| MBN | ff_cold | gm | 9.1796e-6 | 9.1520e-6 | 0.3 % |
| MBN | ff_cold | gds | 3.8703e-8 | 3.7542e-8 | 3.1 % |
| MBN | ff_cold | cgg | 2.2837e-14 | 2.2856e-14 | 0.1 % |
| M0 | ff_cold | gm | 5.5045e-5 | 5.4727e-5 | 0.6 % |
| M0 | ff_cold | gds | 2.6341e-7 | 2.5661e-7 | 2.7 % |
| M0 | ff_cold | cgg | 1.3487e-13 | 1.3495e-13 | 0.1 % |

Worst error of each figure:

- tt gm: 2.5 % (M4)
- tt gds: 6.8 % (M7)
- tt cgg: 0.5 % (M4)
- ss_hot gm: 2.4 % (M4)
- ss_hot gds: 6.8 % (M7)
- ss_hot cgg: 0.5 % (M4)
- ff_cold gm: 2.6 % (M4)
- ff_cold gds: 6.8 % (M7)
- ff_cold cgg: 0.5 % (M4)

## ota2

| Corner | Output (V) | VDD current (uA) | Predicted gain (dB) |
|---|---:|---:|---:|
| tt | 1.499 | 2.70 | 65.1 |
| ss_hot | 1.499 | 2.70 | 65.1 |
| ff_cold | 1.499 | 2.70 | 64.9 |

| Device | Corner | Figure | Predicted | ngspice | Error |
|---|---|---|---:|---:|---:|
| M1 | tt | gm | 1.0837e-5 | 1.0859e-5 | 0.2 % |
| M1 | tt | gds | 1.8476e-8 | 1.8152e-8 | 1.8 % |
| M1 | tt | cgg | 9.1381e-14 | 9.1560e-14 | 0.2 % |
| M2 | tt | gm | 1.0837e-5 | 1.0779e-5 | 0.5 % |
| M2 | tt | gds | 1.8476e-8 | 1.7980e-8 | 2.8 % |
| M2 | tt | cgg | 9.1381e-14 | 9.1384e-14 | 0.0 % |
| M3 | tt | gm | 4.1999e-6 | 4.2201e-6 | 0.5 % |
| M3 | tt | gds | 1.1470e-9 | 1.1417e-9 | 0.5 % |
| M3 | tt | cgg | 1.8986e-13 | 1.8983e-13 | 0.0 % |
| M4 | tt | gm | 4.1999e-6 | 4.1592e-6 | 1.0 % |
| M4 | tt | gds | 1.1470e-9 | 1.1195e-9 | 2.5 % |
| M4 | tt | cgg | 1.8986e-13 | 1.8931e-13 | 0.3 % |
| M5 | tt | gm | 4.2050e-6 | 4.1744e-6 | 0.7 % |
| M5 | tt | gds | 4.5707e-10 | 4.1349e-10 | 10.5 % **miss** |
| M5 | tt | cgg | 1.8950e-13 | 1.8904e-13 | 0.2 % |
| M6 | tt | gm | 4.2033e-6 | 4.2307e-6 | 0.6 % |
| M6 | tt | gds | 4.7437e-10 | 4.7468e-10 | 0.1 % |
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
| M7 | tt | gm | 4.1979e-6 | 4.1721e-6 | 0.6 % |
| M7 | tt | gds | 9.8796e-9 | 9.7859e-9 | 1.0 % |
| M7 | tt | cgg | 6.1742e-14 | 6.1687e-14 | 0.1 % |
| M8 | tt | gm | 4.2168e-6 | 4.2481e-6 | 0.7 % |
| M8 | tt | gds | 5.4983e-9 | 5.4912e-9 | 0.1 % |
| M8 | tt | cgg | 6.1522e-14 | 6.1625e-14 | 0.2 % |
| MBN | tt | gm | 5.9996e-6 | 6.0080e-6 | 0.1 % |
| MBN | tt | gds | 1.1485e-8 | 1.1138e-8 | 3.1 % |
| MBN | tt | cgg | 9.0923e-14 | 9.1045e-14 | 0.1 % |
| M0 | tt | gm | 1.1998e-5 | 1.2012e-5 | 0.1 % |
| M0 | tt | gds | 2.3702e-8 | 2.2913e-8 | 3.4 % |
| M0 | tt | cgg | 1.8088e-13 | 1.8112e-13 | 0.1 % |
| M1 | ss_hot | gm | 9.4043e-6 | 9.4277e-6 | 0.2 % |
| M1 | ss_hot | gds | 1.6411e-8 | 1.6214e-8 | 1.2 % |
| M1 | ss_hot | cgg | 8.5928e-14 | 8.6041e-14 | 0.1 % |
| M2 | ss_hot | gm | 9.4043e-6 | 9.3657e-6 | 0.4 % |
| M2 | ss_hot | gds | 1.6411e-8 | 1.6072e-8 | 2.1 % |
| M2 | ss_hot | cgg | 8.5928e-14 | 8.5891e-14 | 0.0 % |
| M3 | ss_hot | gm | 3.5752e-6 | 3.5915e-6 | 0.5 % |
| M3 | ss_hot | gds | 1.1739e-9 | 1.1700e-9 | 0.3 % |
| M3 | ss_hot | cgg | 1.8223e-13 | 1.8212e-13 | 0.1 % |
| M4 | ss_hot | gm | 3.5752e-6 | 3.5457e-6 | 0.8 % |
| M4 | ss_hot | gds | 1.1739e-9 | 1.1506e-9 | 2.0 % |
| M4 | ss_hot | cgg | 1.8223e-13 | 1.8169e-13 | 0.3 % |
| M5 | ss_hot | gm | 3.5790e-6 | 3.5576e-6 | 0.6 % |
| M5 | ss_hot | gds | 3.8935e-10 | 3.7286e-10 | 4.4 % |
| M5 | ss_hot | cgg | 1.8191e-13 | 1.8146e-13 | 0.3 % |
| M6 | ss_hot | gm | 3.5776e-6 | 3.5989e-6 | 0.6 % |
| M6 | ss_hot | gds | 5.5758e-10 | 5.5616e-10 | 0.3 % |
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
| M7 | ss_hot | gm | 3.6663e-6 | 3.6479e-6 | 0.5 % |
| M7 | ss_hot | gds | 8.3928e-9 | 8.3004e-9 | 1.1 % |
| M7 | ss_hot | cgg | 5.8403e-14 | 5.8345e-14 | 0.1 % |
| M8 | ss_hot | gm | 3.6826e-6 | 3.7067e-6 | 0.7 % |
| M8 | ss_hot | gds | 4.6406e-9 | 4.6282e-9 | 0.3 % |
| M8 | ss_hot | cgg | 5.8209e-14 | 5.8291e-14 | 0.1 % |
| MBN | ss_hot | gm | 5.2736e-6 | 5.2815e-6 | 0.1 % |
| MBN | ss_hot | gds | 9.9472e-9 | 9.6368e-9 | 3.2 % |
| MBN | ss_hot | cgg | 8.6643e-14 | 8.6756e-14 | 0.1 % |
| M0 | ss_hot | gm | 1.0546e-5 | 1.0559e-5 | 0.1 % |
| M0 | ss_hot | gds | 2.0686e-8 | 1.9981e-8 | 3.5 % |
| M0 | ss_hot | cgg | 1.7232e-13 | 1.7254e-13 | 0.1 % |
| M1 | ff_cold | gm | 1.2681e-5 | 1.2686e-5 | 0.0 % |
| M1 | ff_cold | gds | 2.2192e-8 | 2.1778e-8 | 1.9 % |
| M1 | ff_cold | cgg | 1.0020e-13 | 1.0052e-13 | 0.3 % |
| M2 | ff_cold | gm | 1.2681e-5 | 1.2576e-5 | 0.8 % |
| M2 | ff_cold | gds | 2.2192e-8 | 2.1548e-8 | 3.0 % |
| M2 | ff_cold | cgg | 1.0020e-13 | 1.0031e-13 | 0.1 % |
| M3 | ff_cold | gm | 5.1274e-6 | 5.1603e-6 | 0.6 % |
| M3 | ff_cold | gds | 1.1312e-9 | 1.1267e-9 | 0.4 % |
| M3 | ff_cold | cgg | 2.0096e-13 | 2.0096e-13 | 0.0 % |
| M4 | ff_cold | gm | 5.1274e-6 | 5.0724e-6 | 1.1 % |
| M4 | ff_cold | gds | 1.1312e-9 | 1.0998e-9 | 2.9 % |
| M4 | ff_cold | cgg | 2.0096e-13 | 2.0033e-13 | 0.3 % |
| M5 | ff_cold | gm | 5.1352e-6 | 5.0931e-6 | 0.8 % |
| M5 | ff_cold | gds | 6.8520e-10 | 6.5836e-10 | 4.1 % |
| M5 | ff_cold | cgg | 2.0053e-13 | 2.0000e-13 | 0.3 % |
| M6 | ff_cold | gm | 5.1324e-6 | 5.1753e-6 | 0.8 % |
| M6 | ff_cold | gds | 4.2339e-10 | 4.2578e-10 | 0.6 % |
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
| M7 | ff_cold | gm | 4.8358e-6 | 4.8002e-6 | 0.7 % |
| M7 | ff_cold | gds | 1.2197e-8 | 1.2087e-8 | 0.9 % |
| M7 | ff_cold | cgg | 6.6793e-14 | 6.6741e-14 | 0.1 % |
| M8 | ff_cold | gm | 4.8561e-6 | 4.9005e-6 | 0.9 % |
| M8 | ff_cold | gds | 6.7489e-9 | 6.7534e-9 | 0.1 % |
| M8 | ff_cold | cgg | 6.6543e-14 | 6.6662e-14 | 0.2 % |
| MBN | ff_cold | gm | 6.8352e-6 | 6.8451e-6 | 0.1 % |
| MBN | ff_cold | gds | 1.3610e-8 | 1.3210e-8 | 3.0 % |
| MBN | ff_cold | cgg | 9.6809e-14 | 9.6943e-14 | 0.1 % |
| M0 | ff_cold | gm | 1.3670e-5 | 1.3687e-5 | 0.1 % |
| M0 | ff_cold | gds | 2.7744e-8 | 2.6828e-8 | 3.4 % |
| M0 | ff_cold | cgg | 1.9265e-13 | 1.9291e-13 | 0.1 % |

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

