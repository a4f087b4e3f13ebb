* ----------------------------------------------------------------------------
* integrator.spice   Integrating MIM capacitor with its reset switch
* ----------------------------------------------------------------------------

.subckt integrator vint rst vdd vss

* integrating capacitor
XC1  vint vss  sky130_fd_pr__cap_mim_m3_1  w=6.06 l=6.06                                      $ 77 fF at tt, which with the trim array at its reset code keeps the untrimmed gain

* reset switch
* One device, not a series pair: the inner node of a pair took the channel
* charge of both devices at turn-off, fell below vss and drained vint.
XM1  vint rst  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.7   ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ 0.29 um2 of channel; 5 kohm on, discharge tau about 1.2 ns

* charge-injection dummy
* XM1 releases part of its channel charge onto vint at turn-off, and that
* charge follows the rst swing, which is the rail. The dummy, shorted across
* vint and driven by the complement of rst, takes charge back from vint as
* it turns on. It has half of XM1's channel at the same width, because no
* nfet_01v8 is modelled at W 0.21. It takes back slightly more than XM1
* leaves, so the start level rises by about 0.5 mV from a 1.62 to a 1.98 V
* source, which offsets the reset extension's growth with the rail.
XM2  vint rstb vint vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.35  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ half of XM1's channel charge

* dummy drive
* rst falls in about 2 ns under its loads, and this light inverter turns the
* dummy on while XM1 still conducts. Part of the dummy's charge then comes
* through XM1 from vss, which the dummy's size was simulated with.
XM3  rstb rst  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4  rstb rst  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends integrator
