* ----------------------------------------------------------------------------
* ring.spice   Gated current-starved ring oscillator, 1 MHz
* ----------------------------------------------------------------------------

.subckt ring en rst_n clk vbn vbp vdd vss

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
* temperature spread between the crossings.

* stop after the high phase
* The packetizer drops en just after clk rise 5, and the stopped ring rests
* with clk low, so a plain NAND gate cut that last high phase to a 4 ns runt.
* run is en or clk, which holds the ring through its high phase and stops it
* at the natural fall of clk.
XMR1   idle    en      nor     vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.1218  pd=2.26   ps=0.71
XMR2   nor     clk     vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.1218  as=0.2436  pd=0.71   ps=2.26
XMR3   idle    en      vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMR4   idle    clk     vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMR5   run     idle    vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMR6   run     idle    vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* starving current on while running or in reset
* feed is run or not rst_n. Running the sink through the reset sets both
* held nodes from vbn before the first packet, and the release then stops
* them as any packet does. Left at power-up values, the sink's gate took
* its charge from vbn at the first packet and cut 0.4 us from the first
* conversion (`convert` at tt).
XMF1   feed    idle    vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMF2   feed    rst_n   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMF3   feed    idle    both    vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.0609  pd=1.42   ps=0.71
XMF4   both    rst_n   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.0609  as=0.1218  pd=0.71   ps=1.42

* hold window
* link follows feed by two gate delays. It closes the hold switches after
* the sink runs at an enable, and opens them well before the sink's drain
* has fallen at a stop (about 15 ns), so that drain's swing lands on the
* held node and not on vbn.
XMK1   feedb   feed    vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMK2   feedb   feed    vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMK3   link    feedb   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMK4   link    feedb   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* held bias
* The sink's gate (hold) and the stage mirrors' gate (starve) keep their
* voltages on their own gate capacitance through a stop, so the stopped
* ring draws leakage only and no bias node is recharged at an enable.
* Switching the sink's gate from vbn at each packet moved 100 mV onto vbn,
* and a starve node recharged from the sink's own 0.45 uA took 0.4 us.
* XMH1 has no voltage across it when open, so only its junction leaks.
XMH1   hold    link    vbn     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMH2   starve  link    diode   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ diode connection, open while stopped

* starving current, cut while stopped
* The sink and the PMOS mirrors are unit copies drawn as separate devices,
* because copies made with m share one mismatch draw. The sink's size was
* found by simulation: its narrow-width threshold shift takes up part of the
* corner spread of Iref (Piatik design failures, section 1, items 7 and 21).
XMS1A  sink    hold    vss     vss     sky130_fd_pr__nfet_01v8      w=1.6   l=3.15  ad=0.464   as=0.464   pd=3.78   ps=3.78   $ about 0.45 uA in all at tt
XMS1B  sink    hold    vss     vss     sky130_fd_pr__nfet_01v8      w=1.6   l=3.15  ad=0.464   as=0.464   pd=3.78   ps=3.78
XMS1C  sink    hold    vss     vss     sky130_fd_pr__nfet_01v8      w=1.6   l=3.15  ad=0.464   as=0.464   pd=3.78   ps=3.78
XMS1D  sink    hold    vss     vss     sky130_fd_pr__nfet_01v8      w=1.6   l=3.15  ad=0.464   as=0.464   pd=3.78   ps=3.78
XMS2   diode   feed    sink    vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ L 0.5 cuts its leakage through the held sink at ff and 70 C
XMS3A  diode   starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58   $ each stage source matches this pair
XMS3B  diode   starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58

* stage 1, NAND with run
XMP11A top1    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP11B top1    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP12  stage1  stage3  top1    vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP13  stage1  run     vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ holds stage1 high when stopped
XMN11  stage1  stage3  stack   vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.145   pd=2.58   ps=1.29
XMN12  stack   run     vss     vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.145   as=0.29    pd=1.29   ps=2.58
XC1    vdd     stage1  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=5.14  l=4.8   ad=1.491   as=1.491   pd=10.86  ps=10.86  $ about 187 fF over 0 to 0.6 V at tt, and 16 to 23 fF of drawn wiring a stage besides; lvt stays inverted at 1.62 V

* stage 2
XMP21A top2    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP21B top2    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP22  stage2  stage1  top2    vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ every stage switch at L 0.35, which leaks less when off in a stop
XMN21  stage2  stage1  vss     vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ L 0.5 shifts less with corner than L 0.15
XC2    vdd     stage2  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=5.14  l=4.8   ad=1.491   as=1.491   pd=10.86  ps=10.86

* stage 3
XMP31A top3    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP31B top3    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP32  stage3  stage2  top3    vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN31  stage3  stage2  vss     vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58
XMP33  stage3  run     vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42   $ keeper, starving is off when stopped
XC3    vdd     stage3  vdd     vdd     sky130_fd_pr__pfet_01v8_lvt  w=5.14  l=4.8   ad=1.491   as=1.491   pd=10.86  ps=10.86

* sense stage
* The stage nodes swing from vss to 1.2 to 1.4 V only, so a replica stage
* on a small node restores the full swing before the Schmitt trigger.
XMP41A top4    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP41B top4    starve  vdd     vdd     sky130_fd_pr__pfet_01v8      w=2     l=4     ad=0.58    as=0.58    pd=4.58   ps=4.58
XMP42  sense   stage3  top4    vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMN41  sense   stage3  vss     vss     sky130_fd_pr__nfet_01v8      w=1     l=0.5   ad=0.29    as=0.29    pd=2.58   ps=2.58

* Schmitt trigger
XMP51  upper   sense   vdd     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.0609  pd=1.42   ps=0.71
XMP52  trigger sense   upper   vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.0609  as=0.1218  pd=0.71   ps=1.42
XMP53  upper   trigger vss     vdd     sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMN51  lower   sense   vss     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.0609  pd=1.42   ps=0.71
XMN52  trigger sense   lower   vss     sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.0609  as=0.1218  pd=0.71   ps=1.42
XMN53  lower   trigger vdd     vss     sky130_fd_pr__nfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* clock driver
XMP61  clk     trigger vdd     vdd     sky130_fd_pr__pfet_01v8      w=1     l=0.35  ad=0.29    as=0.29    pd=2.58   ps=2.58   $ six flip-flop clock pins and wiring, about 20 fF
XMN61  clk     trigger vss     vss     sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145   as=0.145   pd=1.58   ps=1.58

.ends ring
