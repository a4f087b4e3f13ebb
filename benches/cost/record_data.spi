* ----------------------------------------------------------------------------
* record_data.spi   Recorded data of packet_path at tt and 1.98 V
* ----------------------------------------------------------------------------

* Written by python3 -m piatik.pwl RECORD 'v(data)' data_rec from the record of
* signoff sim signoff/piatik.toml packet_path --corner tt --at vdd=1.98 at
* commit 4265623, kept within 20 mV by the fewest corners.
Vrec_data_rec data_rec 0 pwl(
+ 0.000000e+00 0.0000  5.393568e-06 0.0010  5.393631e-06 -0.0259  5.393644e-06 -0.0008
+ 5.393660e-06 0.0998  5.393744e-06 0.8674  5.393814e-06 1.4109  5.393855e-06 1.6402
+ 5.393899e-06 1.7896  5.393958e-06 1.8994  5.394030e-06 1.9503  5.394390e-06 1.9730
+ 7.416594e-06 1.9652  7.416646e-06 2.0045  7.416669e-06 1.9431  7.416688e-06 1.7730
+ 7.416708e-06 1.4924  7.416774e-06 0.4125  7.416791e-06 0.2225  7.416811e-06 0.0958
+ 7.416836e-06 0.0373  7.416881e-06 0.0101  7.417157e-06 -0.0000  8.436373e-06 0.0010
+ 8.436439e-06 -0.0259  8.436454e-06 0.0071  8.436469e-06 0.1046  8.436554e-06 0.8808
+ 8.436617e-06 1.3873  8.436656e-06 1.6113  8.436699e-06 1.7671  8.436755e-06 1.8819
+ 8.436824e-06 1.9394  8.437141e-06 1.9673  9.456221e-06 1.9621  9.456273e-06 2.0014
+ 9.456295e-06 1.9477  9.456314e-06 1.7964  9.456336e-06 1.4837  9.456388e-06 0.6053
+ 9.456405e-06 0.3526  9.456425e-06 0.1606  9.456448e-06 0.0644  9.456476e-06 0.0255
+ 9.456535e-06 0.0063  9.457105e-06 0.0000  2.543874e-05 0.0010  2.543880e-05 -0.0258
+ 2.543882e-05 0.0001  2.543883e-05 0.1063  2.543891e-05 0.8510  2.543898e-05 1.4002
+ 2.543902e-05 1.6260  2.543907e-05 1.7843  2.543912e-05 1.8912  2.543920e-05 1.9499
+ 2.543954e-05 1.9736  2.745960e-05 1.9657  2.745965e-05 2.0050  2.745967e-05 1.9436
+ 2.745969e-05 1.7736  2.745971e-05 1.4924  2.745978e-05 0.4259  2.745980e-05 0.2226
+ 2.745981e-05 0.1069  2.745984e-05 0.0399  2.745988e-05 0.0130  2.746012e-05 -0.0000
+ 2.847937e-05 0.0010  2.847944e-05 -0.0259  2.847945e-05 0.0072  2.847947e-05 0.1047
+ 2.847955e-05 0.8720  2.847961e-05 1.3855  2.847965e-05 1.6115  2.847970e-05 1.7671
+ 2.847975e-05 1.8831  2.847982e-05 1.9412  2.848015e-05 1.9678  2.949922e-05 1.9625
+ 2.949927e-05 2.0016  2.949929e-05 1.9589  2.949931e-05 1.8208  2.949933e-05 1.5236
+ 2.949939e-05 0.5866  2.949941e-05 0.3400  2.949943e-05 0.1500  2.949945e-05 0.0575
+ 2.949954e-05 0.0061  2.950017e-05 0.0000  4.000000e-05 0.0000
+ )
