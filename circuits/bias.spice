* ----------------------------------------------------------------------------
* bias.spice   Beta-multiplier reference with start-up
* ----------------------------------------------------------------------------

.subckt bias vbn vbp vdd vss

* vbp branch
* The diode is two stacks of two unit devices, one unit's W/L at four times
* its area. Its threshold mismatch against XMP2 to XMP5 sets Iref, and a
* single unit gave 4.4% of period sigma in the ring (`ring_sigma` at tt).
XMP1A1 vbp   vbp   p11   vdd   sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29    $ VSG 0.99 V at 100 nA, as a unit diode (pfet_01v8 L 2)
XMP1A2 p11   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58
XMP1B1 vbp   vbp   p21   vdd   sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMP1B2 p21   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58

* vbp branch sink
* Three stacks of three unit devices equal one unit at the same gate voltage
* in weak inversion, with a third of its output conductance. The sink's
* drain is vbp, which follows the rail, and a single unit (gds/ID 0.14 /V
* at L 2) moved Iref by 4.3% across 1.62 to 1.98 V.
XMN1A1 vbp   vbn   n11   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMN1A2 n11   vbn   n12   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.145  pd=1.29 ps=1.29
XMN1A3 n12   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58
XMN1B1 vbp   vbn   n21   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMN1B2 n21   vbn   n22   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.145  pd=1.29 ps=1.29
XMN1B3 n22   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58
XMN1C1 vbp   vbn   n31   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMN1C2 n31   vbn   n32   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.145  pd=1.29 ps=1.29
XMN1C3 n32   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58

* vbn branch
* Four unit PMOS in their own well run at 25 nA/um, where VSG is 0.909 V
* against 0.992 V for the unit diode at 100 nA/um (pfet_01v8 L 2), which
* leaves 83 mV across R. The PMOS side carries the degeneration because its
* gds/ID at L 2 is 0.013 /V, a tenth of the NMOS figure.
XMP2   vbn   vbp   vr    vr    sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMP3   vbn   vbp   vr    vr    sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMP4   vbn   vbp   vr    vr    sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMP5   vbn   vbp   vr    vr    sky130_fd_pr__pfet_01v8  w=1    l=2  ad=0.29   as=0.29   pd=2.58 ps=2.58

* vbn diode
* Three stacks of three unit devices, as the vbp branch sink. Every mirror of
* vbn (the ring's sink, the one-shot and the start-up) copies this diode,
* and as a single unit its mismatch gave 69% of the ring period's variance.
XMN2A1 vbn   vbn   m11   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMN2A2 m11   vbn   m12   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.145  pd=1.29 ps=1.29
XMN2A3 m12   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58
XMN2B1 vbn   vbn   m21   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMN2B2 m21   vbn   m22   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.145  pd=1.29 ps=1.29
XMN2B3 m22   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58
XMN2C1 vbn   vbn   m31   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.145  pd=2.58 ps=1.29
XMN2C2 m31   vbn   m32   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.145  pd=1.29 ps=1.29
XMN2C3 m32   vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.145  as=0.29   pd=1.29 ps=2.58

* degeneration, 830 kohm
XR1    vdd   r1    vss   sky130_fd_pr__res_high_po  w=0.35 l=110                                            $ 315 squares a segment at 325 ohm
XR2    r1    r2    vss   sky130_fd_pr__res_high_po  w=0.35 l=110
XR3    r2    r3    vss   sky130_fd_pr__res_high_po  w=0.35 l=110
XR4    r3    r4    vss   sky130_fd_pr__res_high_po  w=0.35 l=110
XR5    r4    r5    vss   sky130_fd_pr__res_high_po  w=0.35 l=110
XR6    r5    r6    vss   sky130_fd_pr__res_high_po  w=0.35 l=110
XR7    r6    r7    vss   sky130_fd_pr__res_high_po  w=0.35 l=110
XR8    r7    vr    vss   sky130_fd_pr__res_high_po  w=0.35 l=110

* start-up
* With the loop off, vbp sits near the rail and vbn near ground, so XMS2
* conducts and lifts x, and XMS1 pulls vbp down until the loop runs. Running,
* vbp - vbn is at most 0.54 V (ff, 1.98 V), well short of the PMOS threshold
* with its source a volt below the well, and XMS3 holds x at ground. Only
* leakage flows in the start-up once the loop runs. A regular-Vt XMS1 was
* subthreshold there, and with the drawn core's 45 fF of wiring on vbp the
* bias took 18 us past the rail to start at ss.
XMS1   vbp   x     vss   vss   sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ low Vt: x only reaches about 0.5 V at ss 0 C
XMS2   x     vbn   vbp   vdd   sky130_fd_pr__pfet_01v8  w=1    l=1  ad=0.29   as=0.29   pd=2.58 ps=2.58
XMS3   x     vbn   vss   vss   sky130_fd_pr__nfet_01v8  w=1    l=2  ad=0.29   as=0.29   pd=2.58 ps=2.58    $ unit mirror

.ends bias
