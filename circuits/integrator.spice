* ----------------------------------------------------------------------------
* integrator.spice   Integrating MIM capacitor with its reset switch
* ----------------------------------------------------------------------------

.subckt integrator vint rst vss

* integrating capacitor
XC1  vint vss  sky130_fd_pr__cap_mim_m3_1  w=9 l=9                                           $ 167 fF at tt; with the comparator input (24 fF) and the extracted 28 fF of wiring, about 230 fF on vint

* reset switch
* One device, not a series pair: the inner node of a pair took the channel
* charge of both devices at turn-off, fell below vss and drained vint.
XM1  vint rst vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ 0.29 um2 of channel; 5 kohm on, discharge tau about 1.2 ns

.ends integrator
