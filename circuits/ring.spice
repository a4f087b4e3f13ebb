* ----------------------------------------------------------------------------
* ring.spice   Gated current-starved ring oscillator, 1 MHz
* ----------------------------------------------------------------------------

.subckt ring en clk vbn vbp vdd vss

* Each stage charges its 200 fF slowly through a starved PMOS and is
* discharged at once by a plain NMOS, and the next stage switches when that
* NMOS can sink the starving current. The switching level is an NMOS gate
* voltage above vss that does not follow the supply, so neither does the
* period. The starving current is taken from vbn by one wide, long sink
* rather than by unit copies: its narrow-width threshold shift is smaller
* than that of the unit diode in the bias, which cancels the 80 to 121 nA
* corner spread of Iref (0.453, 0.456, 0.459 uA at tt, ss, ff). vbp is not
* used, because none of the PMOS geometries tried flattens that spread.

* starving current, steered to the stages while en is high
* The sink always conducts and en only steers its current between the
* stage diode and a matched spill diode. Switching the sink itself moved
* its 0.6 pF of gate charge onto vbn at each packet, which upset the bias
* and the conversion in progress.
XMS1  sink    vbn     vss     vss   sky130_fd_pr__nfet_01v8  w=8.9  l=8     ad=2.581  as=2.581  pd=18.38 ps=18.38   $ 0.45 uA from Iref; delay table: 0.96 us at 0.5 uA, 200 fF
XMS2  starve  en      sink    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMS3  starve  starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58    $ diode, 1:1 to each stage
XMS4  spill   enb     sink    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMS5  spill   spill   vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58    $ matches XMS3, so the sink node barely moves
XMI1  enb     en      vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMI2  enb     en      vss     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 1, NAND with en
XMP11 top1    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP12 stage1  stage3  top1    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP13 stage1  en      vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ holds stage1 high when stopped
XMN11 stage1  stage3  stack   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.145  pd=2.58  ps=1.29
XMN12 stack   en      vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.145  as=0.29   pd=1.29  ps=2.58
XC1   stage1  vss     sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85              $ 200 fF; 321 ns a stage at 0.5 uA

* stage 2
XMP21 top2    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP22 stage2  stage1  top2    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN21 stage2  stage1  vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58    $ L 0.5 shifts less with corner than L 0.15
XC2   stage2  vss     sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85

* stage 3
XMP31 top3    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP32 stage3  stage2  top3    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN31 stage3  stage2  vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP33 stage3  en      vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ keeper, starving is off when stopped
XC3   stage3  vss     sky130_fd_pr__cap_mim_m3_1  w=9.85 l=9.85

* sense stage
* The stage nodes swing from vss to 1.2 to 1.4 V only, so a replica stage
* on a small node restores the full swing before the Schmitt trigger.
XMP41 top4    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP42 sense   stage3  top4    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN41 sense   stage3  vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58

* Schmitt trigger
XMP51 upper   sense   vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=1     ad=0.1218 as=0.0609 pd=1.42  ps=0.71
XMP52 trigger sense   upper   vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=1     ad=0.0609 as=0.1218 pd=0.71  ps=1.42
XMP53 upper   trigger vss     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMN51 lower   sense   vss     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=1     ad=0.1218 as=0.0609 pd=1.42  ps=0.71
XMN52 trigger sense   lower   vss   sky130_fd_pr__nfet_01v8  w=0.42 l=1     ad=0.0609 as=0.1218 pd=0.71  ps=1.42
XMN53 lower   trigger vdd     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=1     ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* clock driver
XMP61 clk     trigger vdd     vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.35  ad=0.29   as=0.29   pd=2.58  ps=2.58    $ five flip-flop clock pins and wiring, about 20 fF
XMN61 clk     trigger vss     vss   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

.ends ring
