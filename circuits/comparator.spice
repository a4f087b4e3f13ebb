* ----------------------------------------------------------------------------
* comparator.spice   Two-stage comparator with hysteresis
* ----------------------------------------------------------------------------

.subckt comparator inp inn out vbp vdd vss

* tail, 2 x Iref
XMT1  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58
XMT2  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1    l=2    ad=0.29   as=0.29   pd=2.58  ps=2.58

* input pair
XM1   a     inp   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2.5  ad=2.9    as=2.9    pd=20.58 ps=20.58    $ 10 nA/um, gm/ID 18, VSG 0.35 V
XM2   b     inn   tail  tail  sky130_fd_pr__pfet_01v8_lvt  w=10   l=2.5  ad=2.9    as=2.9    pd=20.58 ps=20.58    $ 25 um2 for 3 mV offset sigma

* rising-trip mirror
* XM4B copies the a diode at 0.97, so b is released once I2 passes 0.97 I1,
* 1.7 mV ahead of balance, which takes back part of the charging delay of b.
* This pair and the input pair alone set the rising trip, so both are large.
XM3A  a     a     vss   vss   sky130_fd_pr__nfet_01v8      w=3    l=3    ad=0.87   as=0.87   pd=6.58  ps=6.58     $ 33 nA/um, gm/ID 22.5
XM4B  b     a     vss   vss   sky130_fd_pr__nfet_01v8      w=2.91 l=3    ad=0.8439 as=0.8439 pd=6.4   ps=6.4

* falling-trip latch
* XM4A is 1.33 times the b diode, which holds the falling trip about 12 mV
* below the rising one. Both are small to keep b fast.
XM3B  b     b     vss   vss   sky130_fd_pr__nfet_01v8      w=1.5  l=1    ad=0.435  as=0.435  pd=3.58  ps=3.58
XM4A  a     b     vss   vss   sky130_fd_pr__nfet_01v8      w=2    l=1    ad=0.58   as=0.58   pd=4.58  ps=4.58

* second stage
XM5   s2    b     vss   vss   sky130_fd_pr__nfet_01v8      w=4.5  l=1    ad=1.305  as=1.305  pd=9.58  ps=9.58     $ 3 x the b diode
XM6   s2    vbp   vdd   vdd   sky130_fd_pr__pfet_01v8      w=1.5  l=2    ad=0.435  as=0.435  pd=3.58  ps=3.58     $ 1.5 x Iref

* output inverter
XM7   out   s2    vdd   vdd   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XM8   out   s2    vss   vss   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends comparator
