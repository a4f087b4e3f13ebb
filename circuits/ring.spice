* ----------------------------------------------------------------------------
* ring.spice   Gated current-starved ring oscillator, 1 MHz
* ----------------------------------------------------------------------------

.subckt ring en clk vbn vbp vdd vss

* Each stage charges its 200 fF slowly through a starved PMOS and is
* discharged at once by a plain NMOS, and the next stage switches when that
* NMOS can sink the starving current. The switching level is an NMOS gate
* voltage above vss that does not follow the supply, so neither does the
* period. vbp is not used, because none of the PMOS geometries tried
* flattens the corner spread of Iref.
*
* Iref follows the resistor corner, so a MIM stage capacitor, which follows
* the capacitor corner, put the period in proportion to R C: 0.74 us with
* ss devices and low passives, 1.42 us with ff devices and high passives.
* The stage capacitors are therefore lvt PMOS gates, which follow the
* devices instead, and the sink is sized to share the remaining process and
* temperature spread between the crossings (0.80 to 1.26 us).

* stop after the high phase
* The packetizer drops en just after clk rise 5, and the stopped ring rests
* with clk low, so a plain NAND gate cut that last high phase to a 4 ns runt.
* run is en or clk, which holds the ring through its high phase and stops it
* at the natural fall of clk.
XMR1  idle    en      nor     vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.1218 pd=2.26  ps=0.71
XMR2  nor     clk     vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.1218 as=0.2436 pd=0.71  ps=2.26
XMR3  idle    en      vss     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMR4  idle    clk     vss     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMR5  run     idle    vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMR6  run     idle    vss     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* starving current, steered to the stages while run is high
* The sink always conducts and run only steers its current between the
* stage diode and a matched spill diode. Switching the sink itself moved
* its 0.6 pF of gate charge onto vbn at each packet, which upset the bias
* and the conversion in progress.
XMS1  sink    vbn     vss     vss   sky130_fd_pr__nfet_01v8  w=5.8  l=4     ad=1.682  as=1.682  pd=12.18 ps=12.18   $ about 0.45 uA from Iref at tt; W 8.9 L 8 overcorrected process, unit copies left temperature
XMS2  starve  run     sink    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMS3  starve  starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58    $ diode, 1:1 to each stage
XMS4  spill   runb    sink    vss   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMS5  spill   spill   vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58    $ matches XMS3, so the sink node barely moves
XMI1  runb    run     vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMI2  runb    run     vss     vss   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* stage 1, NAND with run
XMP11 top1    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP12 stage1  stage3  top1    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP13 stage1  run     vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ holds stage1 high when stopped
XMN11 stage1  stage3  stack   vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.145  pd=2.58  ps=1.29
XMN12 stack   run     vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.145  as=0.29   pd=1.29  ps=2.58
XC1   vdd     stage1  vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.5  l=4.8  ad=1.595  as=1.595  pd=11.58 ps=11.58   $ 200 fF over 0 to 0.6 V at tt; lvt stays inverted at 1.62 V

* stage 2
XMP21 top2    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP22 stage2  stage1  top2    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN21 stage2  stage1  vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58    $ L 0.5 shifts less with corner than L 0.15
XC2   vdd     stage2  vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.5  l=4.8  ad=1.595  as=1.595  pd=11.58 ps=11.58

* stage 3
XMP31 top3    starve  vdd     vdd   sky130_fd_pr__pfet_01v8  w=2    l=2     ad=0.58   as=0.58   pd=4.58  ps=4.58
XMP32 stage3  stage2  top3    vdd   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XMN31 stage3  stage2  vss     vss   sky130_fd_pr__nfet_01v8  w=1    l=0.5   ad=0.29   as=0.29   pd=2.58  ps=2.58
XMP33 stage3  run     vdd     vdd   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ keeper, starving is off when stopped
XC3   vdd     stage3  vdd     vdd   sky130_fd_pr__pfet_01v8_lvt  w=5.5  l=4.8  ad=1.595  as=1.595  pd=11.58 ps=11.58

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
