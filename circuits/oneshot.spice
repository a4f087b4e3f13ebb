* ----------------------------------------------------------------------------
* oneshot.spice   Level-sensitive reset with a timed extension
* ----------------------------------------------------------------------------

.subckt oneshot trig rst_n rst vbn vdd vss

* power-on reset input
XM1   rstb   rst_n  vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2   rstb   rst_n  vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold = nor(trig, rstb)
XM3   hp     trig   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58
XM4   hold   rstb   hp     vdd  sky130_fd_pr__pfet_01v8  w=1.0  l=0.15  ad=0.29   as=0.29   pd=2.58 ps=2.58
XM5   hold   trig   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6   hold   rstb   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timing node
* Charged to the rail while hold is low, then discharged by one unit of
* the bias current, so the extension is C (vdd - Vm) / Iref, about 300 ns.
XM7   x      hold   vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26    $ recharges 30 fF in a few ns
* The mirror sits above the switch so that its inner node is precharged
* with x and takes no charge from it when the discharge starts.
XM8   x      vbn    sink   vss  sky130_fd_pr__nfet_01v8  w=1    l=2     ad=0.29   as=0.29   pd=2.58 ps=2.58    $ unit mirror, Iref
XM9   sink   hold   vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1   x      vss           sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5                                          $ 27 fF at tt, with gates about 33 fF

* slow-edge detector
XM10  xb     x      vdd    vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ long channels limit the crowbar current on the slow ramp
XM11  xb     x      vss    vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1     ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst = nand(hold, xb)
XM12  rst    hold   vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58    $ drives the reset gates, start and the event buffer
XM13  rst    xb     vdd    vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58 ps=4.58
XM14  rst    hold   rn     vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58 ps=3.58
XM15  rn     xb     vss    vss  sky130_fd_pr__nfet_01v8  w=1.5  l=0.15  ad=0.435  as=0.435  pd=3.58 ps=3.58

* vbn decoupling
* The ring's held sink gate joins vbn at each enable and kicks it by a few
* millivolts. Undamped, the kick shortened this extension by 11 ns and, through
* vbp, raised the comparator's tail as vint was released, and the tail's
* settling then drew about 0.16 fC from vint. A larger gate slows the bias's
* start-up past 20 us at ss (1.1 pF gave 25.6 us).
XMD   vss    vbn    vss    vss  sky130_fd_pr__nfet_01v8_lvt  w=16  l=5  ad=2.32  as=4.64  pd=16.58 ps=33.16    $ about 0.55 pF at vbn, drawn as two fingers of W 8

.ends oneshot
