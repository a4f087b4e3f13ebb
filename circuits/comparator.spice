* ----------------------------------------------------------------------------
* comparator.spice   Two-stage comparator with hysteresis
* ----------------------------------------------------------------------------

.subckt comparator inp inn out vbp vdd vss

* tail, 2 x Iref
XMT1  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMT2  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58

* input pair
* Regular Vt, so that XM1 stays saturated from vint = 0 V. With an lvt pair
* the tail sat below node a at low vint, and XM1 in triode added 7 to 45 fF
* to vint, more when hot. L 0.6 um keeps VSG under 0.87 V at ss and 0 C,
* which leaves the tail source 0.18 V at a 1.62 V source.
XM1   a     inp   tail  tail  sky130_fd_pr__pfet_01v8      w=40   l=0.6  ad=5.8    as=5.8    pd=40.58 ps=40.58    $ VSG 0.65 to 0.86 V at 100 nA, 0.18 V or more over the a diode
XM2   b     inn   tail  tail  sky130_fd_pr__pfet_01v8      w=40   l=0.6  ad=5.8    as=5.8    pd=40.58 ps=40.58    $ 24 um2 for 3 mV offset sigma

* input capacitor
* Part of the integrating capacitance. The lvt pair's channel used to add
* about 20 fF over the ramp at tt, and this plate takes its place, so that
* the integrator keeps its MIM and the core its 7.0 kHz/nA at tt.
XC1   inp   vss   sky130_fd_pr__cap_mim_m3_1  w=2.5 l=2.5                                               $ 14.0 fF at tt

* rising-trip mirror
* XM4B copies the a diode at 0.93, so b is released once I2 passes 0.93 I1,
* about 3 mV ahead of balance, which takes back part of the charging delay
* of b.
* This pair and the input pair alone set the rising trip, so both are large.
XM3A  a     a     vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=3    ad=0.87   as=0.87   pd=6.58  ps=6.58     $ 33 nA/um, gm/ID 22.5
XM4B  b     a     vss   vss   sky130_fd_pr__nfet_01v8      w=2.79 l=3    ad=0.8091 as=0.8091 pd=6.16  ps=6.16

* falling-trip latch
* XM4A is 1.4 times the b diode, which holds the falling trip about 12 mV
* below the rising one. Both are small to keep b fast.
XM3B  b     b     vss   vss   sky130_fd_pr__nfet_01v8      w=1.5  l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58
XM4A  a     b     vss   vss   sky130_fd_pr__nfet_01v8      w=2.1  l=1    ad=0.609  as=0.609  pd=4.78  ps=4.78

* second stage
XM5   s2    b     vss   vss   sky130_fd_pr__nfet_01v8      w=4.5  l=1    ad=1.305  as=1.305  pd=9.58  ps=9.58     $ 3 x the b diode
XM6   s2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.5  l=2    ad=0.435  as=0.435  pd=3.58  ps=3.58     $ 1.5 x Iref

* output inverter
XM7   out   s2    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM8   out   s2    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends comparator
