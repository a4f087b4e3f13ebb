* ----------------------------------------------------------------------------
* record_clk.spi   Recorded clk of packet_path at tt and 1.98 V
* ----------------------------------------------------------------------------

* Written by python3 -m piatik.pwl RECORD 'v(clk)' clk_rec from the record of
* signoff sim signoff/piatik.toml packet_path --corner tt --at vdd=1.98 at
* commit 4265623, kept within 20 mV by the fewest corners.
Vrec_clk_rec clk_rec 0 pwl(
+ 0.000000e+00 0.0000  5.002843e-06 0.0050  5.003009e-06 -0.0170  5.003192e-06 0.0376
+ 5.003960e-06 -0.0005  5.391594e-06 -0.0018  5.392296e-06 0.0326  5.392518e-06 0.1023
+ 5.392717e-06 0.2132  5.392914e-06 0.3707  5.393110e-06 0.5720  5.393596e-06 1.1636
+ 5.393912e-06 1.6113  5.394043e-06 1.7406  5.394180e-06 1.8325  5.394390e-06 1.9115
+ 5.394582e-06 1.9450  5.395394e-06 1.9716  5.976518e-06 1.9775  5.977301e-06 1.9420
+ 5.977538e-06 1.8733  5.977773e-06 1.7328  5.977940e-06 1.5732  5.978173e-06 1.2771
+ 5.978872e-06 0.1596  5.979031e-06 0.0383  5.979356e-06 0.0021  5.982077e-06 0.0001
+ 6.395309e-06 -0.0016  6.395899e-06 0.0376  6.396138e-06 0.1187  6.396325e-06 0.2269
+ 6.396554e-06 0.4161  6.396746e-06 0.6186  6.397189e-06 1.1495  6.397533e-06 1.6291
+ 6.397800e-06 1.8383  6.398205e-06 1.9449  6.399206e-06 1.9701  6.995121e-06 1.9756
+ 6.995937e-06 1.9342  6.996180e-06 1.8556  6.996374e-06 1.7352  6.996531e-06 1.5890
+ 6.996776e-06 1.2820  6.997477e-06 0.1647  6.997636e-06 0.0396  6.997960e-06 0.0021
+ 7.000665e-06 0.0001  7.414716e-06 -0.0016  7.415307e-06 0.0370  7.415546e-06 0.1171
+ 7.415733e-06 0.2248  7.415960e-06 0.4099  7.416153e-06 0.6126  7.416602e-06 1.1488
+ 7.416953e-06 1.6351  7.417219e-06 1.8395  7.417629e-06 1.9441  7.418650e-06 1.9684
+ 8.014997e-06 1.9740  8.015700e-06 1.9373  8.015935e-06 1.8684  8.016167e-06 1.7295
+ 8.016337e-06 1.5681  8.016569e-06 1.2742  8.017267e-06 0.1630  8.017426e-06 0.0391
+ 8.017751e-06 0.0021  8.020099e-06 0.0002  8.434529e-06 -0.0015  8.435104e-06 0.0379
+ 8.435344e-06 0.1198  8.435532e-06 0.2284  8.435768e-06 0.4238  8.435960e-06 0.6277
+ 8.436399e-06 1.1531  8.436746e-06 1.6320  8.436878e-06 1.7530  8.437018e-06 1.8394
+ 8.437189e-06 1.9016  8.437450e-06 1.9446  8.438524e-06 1.9668  9.034837e-06 1.9724
+ 9.035540e-06 1.9358  9.035776e-06 1.8670  9.036008e-06 1.7284  9.036178e-06 1.5667
+ 9.036411e-06 1.2730  9.037110e-06 0.1623  9.037269e-06 0.0390  9.037595e-06 0.0021
+ 9.039947e-06 0.0002  9.454362e-06 -0.0015  9.454936e-06 0.0380  9.455177e-06 0.1203
+ 9.455365e-06 0.2293  9.455605e-06 0.4278  9.455797e-06 0.6322  9.456229e-06 1.1476
+ 9.456545e-06 1.5879  9.456687e-06 1.7218  9.456852e-06 1.8283  9.457048e-06 1.9010
+ 9.457297e-06 1.9418  9.458370e-06 1.9652  1.005738e-05 1.9709  1.005809e-05 1.9343
+ 1.005833e-05 1.8656  1.005856e-05 1.7272  1.005873e-05 1.5650  1.005897e-05 1.2559
+ 1.005950e-05 0.4539  1.005970e-05 0.0993  1.005979e-05 0.0050  1.005988e-05 -0.0272
+ 1.006030e-05 0.0020  2.500284e-05 0.0050  2.500301e-05 -0.0170  2.500319e-05 0.0376
+ 2.500401e-05 -0.0004  2.543678e-05 -0.0018  2.543748e-05 0.0345  2.543771e-05 0.1099
+ 2.543789e-05 0.2170  2.543810e-05 0.3852  2.543837e-05 0.6701  2.543877e-05 1.1655
+ 2.543910e-05 1.6333  2.543924e-05 1.7605  2.543938e-05 1.8466  2.543954e-05 1.9081
+ 2.543981e-05 1.9511  2.544069e-05 1.9726  2.601996e-05 1.9781  2.602076e-05 1.9413
+ 2.602099e-05 1.8705  2.602119e-05 1.7579  2.602132e-05 1.6398  2.602153e-05 1.4008
+ 2.602181e-05 0.9846  2.602229e-05 0.1926  2.602238e-05 0.0942  2.602248e-05 0.0377
+ 2.602280e-05 0.0020  2.602518e-05 0.0002  2.643851e-05 -0.0014  2.643908e-05 0.0431
+ 2.643933e-05 0.1372  2.643952e-05 0.2603  2.643975e-05 0.4592  2.643998e-05 0.7094
+ 2.644034e-05 1.1517  2.644069e-05 1.6301  2.644095e-05 1.8396  2.644116e-05 1.9143
+ 2.644142e-05 1.9513  2.644236e-05 1.9707  2.703824e-05 1.9762  2.703894e-05 1.9395
+ 2.703918e-05 1.8705  2.703941e-05 1.7312  2.703958e-05 1.5703  2.703981e-05 1.2760
+ 2.704051e-05 0.1608  2.704067e-05 0.0386  2.704095e-05 0.0027  2.704297e-05 0.0002
+ 2.745779e-05 -0.0013  2.745836e-05 0.0470  2.745862e-05 0.1505  2.745883e-05 0.2946
+ 2.745904e-05 0.4807  2.745936e-05 0.8528  2.745961e-05 1.1533  2.745995e-05 1.6229
+ 2.746008e-05 1.7486  2.746022e-05 1.8398  2.746063e-05 1.9446  2.746166e-05 1.9689
+ 2.805798e-05 1.9744  2.805868e-05 1.9378  2.805892e-05 1.8688  2.805915e-05 1.7299
+ 2.805932e-05 1.5685  2.805955e-05 1.2746  2.806025e-05 0.1592  2.806041e-05 0.0382
+ 2.806070e-05 0.0027  2.806272e-05 0.0002  2.847752e-05 -0.0016  2.847809e-05 0.0361
+ 2.847833e-05 0.1147  2.847852e-05 0.2221  2.847874e-05 0.4005  2.847900e-05 0.6748
+ 2.847940e-05 1.1532  2.847974e-05 1.6320  2.848000e-05 1.8340  2.848021e-05 1.9068
+ 2.848046e-05 1.9458  2.848137e-05 1.9670  2.907786e-05 1.9727  2.907855e-05 1.9309
+ 2.907880e-05 1.8510  2.907900e-05 1.7233  2.907924e-05 1.4796  2.907943e-05 1.2261
+ 2.908007e-05 0.1923  2.908016e-05 0.0943  2.908026e-05 0.0377  2.908054e-05 0.0027
+ 2.908258e-05 0.0002  2.949735e-05 -0.0016  2.949793e-05 0.0363  2.949817e-05 0.1152
+ 2.949836e-05 0.2225  2.949858e-05 0.4035  2.949878e-05 0.6069  2.949923e-05 1.1445
+ 2.949957e-05 1.6182  2.949971e-05 1.7402  2.949986e-05 1.8307  2.950006e-05 1.9033
+ 2.950032e-05 1.9436  2.950123e-05 1.9653  3.010039e-05 1.9713  3.010110e-05 1.9347
+ 3.010133e-05 1.8659  3.010157e-05 1.7275  3.010174e-05 1.5653  3.010198e-05 1.2562
+ 3.010251e-05 0.4537  3.010271e-05 0.0987  3.010280e-05 0.0049  3.010289e-05 -0.0272
+ 3.010331e-05 0.0020  4.000000e-05 0.0000
+ )
