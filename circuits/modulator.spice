* ----------------------------------------------------------------------------
* modulator.spice   Backscatter switch, driver and matching resistor
* ----------------------------------------------------------------------------

.subckt modulator data piezo vdd vss

* driver, non-inverting
XP1   datab  data   vdd    vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XN1   datab  data   vss    vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XP2   gate   datab  vdd    vdd   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58    $ switch gate edges well under 1 ns
XN2   gate   datab  vss    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58

* switch
XN3   piezo  gate   vss    vss   sky130_fd_pr__nfet_01v8  w=7    l=0.15  ad=2.03   as=2.03   pd=14.58 ps=14.58   $ 84 ohm at 10 um, ss 0 C 1.62 V; 120 ohm at 7 um

* matching resistor
* 14.19 um of 1.41 um high poly gives 3552 ohm with its heads at tt. It
* stays across the piezo whatever the data, so a closed switch only adds a
* shunt and a 0 keeps the idle carrier.
XR1   piezo  vss    vss          sky130_fd_pr__res_high_po  w=1.41 l=14.19

.ends modulator
