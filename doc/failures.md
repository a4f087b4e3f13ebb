# Piatik design failures

Each entry is a failure met while building the first whole circuit, with its cause and the fix that now stands. Figures name the bench and corner that showed them.

## 1 Circuits

| # | Block | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | integrator | The `core` bench at tt started each ramp 80 mV below vss, and vint then drained for a microsecond. | The reset was two NMOS in series. At turn-off their inner node took the channel charge of both devices on a few femtofarads, fell 0.43 V below vss, and turned the upper device back on from its source side. | One NMOS, W 0.42 um, L 0.7 um (0.29 um2 of channel). The start level is now about -4 to -6 mV at every corner. |
| 2 | oneshot | The reset extension lost 30% of its timing ramp at the first instant, and more at ff. | The current mirror sat below the enable switch, and its inner node, held at vss while idle, shared charge with the timing node when the discharge began. | The mirror now sits above the switch, so its inner node is precharged with the timing node. |
| 3 | ring | Each packet moved vbn by 100 mV and vbp by 50 mV, which shortened the reset extension from 362 to 180 ns and lengthened the conversion under way by 0.7 us (`convert` at tt: period shift 1.41%). | The enable switch turned the 71 um2 starving sink on and off, and its gate charge moved onto vbn at every packet. | The sink always conducts and en steers its current between the stage diode and a matched spill diode. The stopped ring now draws the 0.45 uA of the sink. |
| 4 | ring | With both sides of each stage starved by mirrors, the switching level was set by the mismatch of the two currents: the period was 1.9 us at 1 uA and the clock stuck at ff. | Two current sources in series fight over the stage node. | Only the PMOS side is starved and the NMOS discharges at once. |
| 5 | ring | The Schmitt trigger never switched. | Its feedback devices at L 0.15 um overpowered its input devices at L 1 um. | Feedback devices at L 1 um. |
| 6 | ring | A starved NMOS with a plain PMOS left the stage nodes at about 0.6 V, and the period spread was 2:1. | The Schmitt trigger never reached its low threshold. | Rejected in favour of item 4. |
| 7 | ring | Unit copies of vbn and vbp made the period follow the bias spread (80 to 121 nA from ss to ff), about 0.6 to 1.5 us. | The starving current was a fixed multiple of Iref. | One wide, long sink (W 8.9 um, L 8 um) whose narrow-width threshold shift cancels most of that spread: 0.453, 0.456 and 0.459 uA at tt, ss and ff. |
| 8 | ring | Mirrors of width k and length 2 um did not give k times the current (a PMOS of W 3 gave 1.3 times, W 10 gave 2.8 times; an NMOS of W 10 gave 13 times). | Width-dependent threshold in the kit's models. | Matched devices are unit copies; the ring's sink width was found by simulation. |
| 9 | ring | With the ring stopped, stage 1 and stage 3 floated. | Gating the starving current left them undriven. | An en PMOS to vdd on stage 1 and a keeper on stage 3. |
| 10 | ring | Stage nodes swing to 1.2 to 1.4 V only. | The NMOS switching level sets the top of the swing. | A replica sense stage restores a full swing ahead of the Schmitt trigger. |
| 11 | ring | The clock driver's PMOS (W 1, L 0.15) leaked 32 nA at ff and 70 C with the ring stopped. | Short-channel leakage. | L 0.35 um: 2.5 nA. |
| 12 | ring | PMOS mirrors at L 1 um added about 1% of period shift across the supply. | Channel-length modulation. | L 2 um. |
| 13 | bias | A start-up of a PMOS and an NMOS diode from vbp to vbn left Iref at 80 pA at tt after 120 us. | In the zero state the pair sat in series with both bias diodes, four diodes across the rail. | A switched start-up: one device senses vbp - vbn above a PMOS threshold, one pulls vbp down, and a unit mirror of vbn holds the sense node low once the loop runs. |
| 14 | bias | The first switched start-up kept the loop off for 2 to 3 ms from a zero state, and two later discharge paths leaked 5 nA into vbn or stalled for 45 us at ss. | The sense node was discharged only by leakage, then through paths tied to the bias nodes. | The unit mirror of vbn discharges the sense node; restart takes 1.5 to 2.2 us (`bias` bench). |
| 15 | bias | Iref moved 4.3% across a 1.62 to 1.98 V source, and the comparator delay with it by 60 to 80 ns. | The sink under vbp follows the rail with gds/ID of 0.14 /V. | Three stacks of three unit NMOS: 1.9% and 12 to 39 ns. |
| 16 | comparator | The delay at the 1 nA slope was 1.92 us and the fall 245 ns at tt. | Node b had to integrate a small differential current through about 0.2 V before the latch regenerated. | Small devices on node b and its cross device at 0.97 of the diode: 0.65 us and 135 ns. |
| 17 | comparator | Offset sigma was 6.5 mV with a 4/2 um pair and 1 um loads. | Small input area. | A 10/2.5 um pair and a 3/3 um rising-trip mirror: 3.4 mV over 16 samples. |
| 18 | ring | The last clock pulse of every packet was a runt of about 4 ns at every corner (`packet_path`). | The packetizer drops en just after clock rise 5, and the NAND gate forced the stopped ring's clock low at once. | The ring runs on en or clk, so it stops at the natural fall of its clock; the last pulse is 649 ns wide at tt. |
| 19 | event | event was high through the whole power-on hold (7 to 60 us in `convert` at tt) and gave one more pulse at release from the one-shot's extension. | event was a buffer of rst, which the one-shot also holds high while rst_n is low and for one extension after it rises. | A flip-flop clocked by the fall of rst and cleared by rst_n arms an AND gate, so event carries the comparator's trips only. `convert` prints event_excess, the pulses from t = 0 less the trips after release: 0 at tt. |
| 20 | integrator | The extracted core gave 6.21 kHz/nA at tt in the `core` bench against 7.11 on the schematic. | vint carries 27.7 fF of extracted wiring and MIM fringe (19.3 fF of it to vss) against the 4 fF estimated, and trig 22.5 fF against 2 fF, which slows the comparator. | MIM of 9.0 by 9.0 um (167 fF) in place of 9.75 um: the extracted core gives 6.99, 6.75 and 6.82 kHz/nA at tt, ss and ff (`signoff run signoff/core.toml`). |
| 21 | ring | At the passive crossings the period was 0.739 us (ss devices, passives low) and 1.417 us (ff devices, passives high), against 0.75 to 1.35 us. | Iref follows the resistor corner and the MIM stage capacitors the capacitor corner, so the period followed both. The W 8.9 um, L 8 um sink had been sized to cancel a spread that includes the resistor corner, and overcorrected once the passives moved apart from the devices. | Stage capacitors of 200 fF as lvt PMOS gates, which follow the devices, and a W 5.8 um, L 4 um sink: 0.795 to 1.222 us at the six crossings (doc/crossings.md). |
| 22 | ring | With regular PMOS gate capacitors the period moved 16% across the source at tt (0.92 to 1.07 us). | The gates sat in weak inversion over the 0 to 0.6 V stage ramp at 1.62 V. | lvt PMOS gates, which stay inverted: 1.046 and 1.037 us. |
| 23 | bias | In the extracted core the bias started 18 us after the rail reached 90% at ss (`core_startup`), against 0 on the schematic. | At ss and 0 C the sense node x only reaches about 0.5 V, so the regular-Vt pull-down XMS1 ran in weak inversion, and the drawn core adds 45 fF of wiring to vbp. | XMS1 is an lvt device of the same size: 4.2 us at ss and 0 at tt and ff, with Iref unchanged. |
| 24 | integrator | Across a 1.62 to 1.98 V source the frequency at 3 nA moved 0.33%, 0.28% and 0.39% at tt, ss and ff (`supply`), and the start level fell from -3.16 to -4.22 mV at tt (`core` at both source limits). | The reset NMOS released part of its channel charge onto vint at turn-off, and that charge follows the rst swing, which is the rail. | A W 0.42, L 0.35 um dummy with source and drain on vint, driven by an inverter from rst. The start level now rises from +2.89 to +3.45 mV at tt, which offsets the reset extension's growth with the rail, and the shift is 0.013%, 0.053% and 0.071% (`supply` at tt, ss and ff, corrected extraction). |
| 25 | integrator | The dummy was meant to turn on after the reset switch had turned off, but rstb passes 0.45 V only 0.1 ns after rst passes 0.9 V (extracted core at tt and 1.98 V). | rst falls in about 2 ns under its loads, and the dummy's inverter is light. | The dummy's size was set by simulation with this overlap, at both source limits of every corner. Mismatch of the race was not simulated. |
| 26 | integrator | Magic put 17.8 fF between vint and vss. 7.1 fF of it is met4 over met3 inside the MIM's outline (84 aF/um2 of plate and 26 aF/um of edge), beside the kit model's own area and perimeter terms, and the MIM had been shrunk to 9.0 um against it (item 20). | Magic does not see that the capm top plate, at met4's potential, shields met3 there. | piatik/extraction.py removes that coupling in `make layout`, the configurations simulate the corrected netlist through signoff's `extracted` key, and the MIM is 9.2 um: 7.015, 6.728 and 6.880 kHz/nA at tt, ss and ff (`signoff run signoff/core.toml`). |
| 27 | integrator layout | vint's met3 column ran 14.7 um down the integrator's height to the track below the blocks. | The integrator's channel lay above its MIM. | The integrator is turned half a turn, and vint to vss fell by 1.5 fF. |

## 2 Logic and mapping

| # | Part | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | packetizer netlist | In ngspice the mapped cells loaded a wrong first frame, or never cleared ring_en, when the clock had 5 ns edges and the step control was loose. | The step control missed the latches' switching. | The ring's clock driver gives edges under 1 ns. |
| 1a | packetizer in the macro | With clean sub-nanosecond clock edges the mapped cells still sent 1111 or 1000 for address 5 in `convert` at ss and ff, and in the `packet_path` bench at every corner. | The default charge tolerance (1e-14 C) is larger than the charge on the cells' latch nodes, and trapezoidal integration rang on their fast edges. At ff even reltol 1e-4 with chgtol 1e-16 failed. | Every simulation runs with Gear integration, reltol 1e-4, abstol 1e-15 and chgtol 1e-16; `packet_path` sends 1101 then 0 at every corner and at both source limits. A run takes about 2.5 times as long. |
| 1b | packetizer at the crossings | In `packet_path` at ff devices with passives high and a 1.98 V source, the flip-flops lost the frame marker at reltol 1e-4 (bits 1 1 0, then ring_en fell at clock rise 4). | The same step control fault as item 1a. | signoff/crossings.toml runs at reltol 1e-5 and chgtol 1e-17, where every bit is sent. |
| 2 | packetizer mapping | Yosys reported data and ring_en as undriven after dfflibmap. | It did not know the cells' pin directions. | The Liberty file is read with `read_liberty -lib` first. |
| 3 | packetizer bench | The RTL bench never reset the flip-flops. | rst_n was set in its declaration, which gives no falling edge. | rst_n and start start unknown and are driven at 0 and 1 ns. |
| 4 | packetizer bench | The gate-level bench saw the old tx_en at an event. | tx_en changed at the same instant as the start edge. | tx_en is set 1 us before the event. |
| 5 | packetizer bench | With a planted bug the bench ended with a fatal error, which reads as a crash rather than as failed checks. | `$fatal` on any failed check. | The bench prints its counts and ends normally; the counts are the figures. |
| 6 | model | The event gate of the model pulsed when rst_n fell, although no conversion had happened. | rst rises and armed clears at the same instant when rst_n falls, and the zero-time overlap passed the AND. | The gate keeps the cell's own delay as an inertial 100 ps, which swallows the overlap. |
| 7 | flow | Synthesis in the stock flow would have read the ring clock's 750 ns as 750 ps. | The flow takes the first -period of the SDC as picoseconds for ABC. | ABC_CLOCK_PERIOD_IN_PS is set to 750000 in flow/config.mk. |
| 8 | flow | The first constraint file timed the repair after the clock tree, and the final timing, with ideal clocks. | The flow reads the SDC again after the tree is built, which creates the clocks anew as ideal. | The SDC propagates its clocks once the tree is built; hold slack fell from 0.59 to 0.13 ns at slow and stays positive. |

## 3 Measurement

| # | Part | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | `core` bench | At tt the period moved by 0.8% between runs with default tolerances, with 0.2 us and 0.5 us maximum steps. | The default reltol of 1e-3 and abstol of 1e-12 A are coarse against a 3 nA ramp. | The configuration sets reltol 1e-4 and abstol 1e-15 for every simulation; a tighter run (reltol 1e-5, chgtol 1e-17) agrees within 0.01%. |
| 2 | wrdata reader | A last line cut in mid-number was read as a number. | "1.000" parses. | A file that does not end with a newline is refused. |
| 3 | envelope | The carrier amplitude was off by 3% when the node drifts at 2 kV/s. | The fit had only an offset. | A slope term in each window's fit. |
| 4 | `ring` bench | Trapezoidal ringing in the 0 V meters read the flip-flop current as 3.9 uA at ff and 1.62 V; it is about 0.16 uA. | Trapezoidal integration on ideal meters. | Gear integration in that bench. |
| 5 | `packets` bench | With the carrier switched by a conditional expression the step fell to 1e-17 s where vint crossed 0.5 V, and the record held equal times that the reader refused. | A step in a behavioural source's value, which ngspice cannot place. | The carrier's window and gate are smooth (tanh) functions of vint and event. |
| 6 | envelope | `packets` at 5 nA and tt decoded nothing once the carrier ran only around the events: the header read 0.75 us long and the next bits 1.25 us. | Every sample had the same weight in each window's fit, and the hundreds of steps that the simulator takes at each logic edge pulled a window that straddles a switch transition to 13 mV, above the idle level. | Each sample is weighted by the time it stands for; a synthetic record with 400 steps crowded at an edge keeps its test. |
| 7 | `powerup` bench | At ss, 5 nA and release at 2 us the record ended before the third event. | The record was sized for the settled period, not for the slow start. | The record runs 60 us longer. |
| 8 | `core` bench at the crossings | The core gain read 9.73 kHz/nA at ss devices with passives low, over the 8.75 limit. | The crossings simulated the schematic core, which lacks the wiring that the resized MIM was sized against. | signoff/crossings.toml simulates the extracted core: 5.76 to 8.32 kHz/nA. |
| 9 | `core_startup` bench | Its first version read the start-up as 44 to 66 us at every corner. | vint ramped and the core converted, and each reset coupled into vbn through the one-shot's mirror, which read as unsettled bias. | vint is held at 0.3 V, so no conversion runs. |
| 10 | `convert` bench | The carrier came on only at each event, and the figures were refused because the carrier was off where the envelope is read. | The threshold was written as v(vint) - {0.6 - 11e6 * isense}, and ngspice put the braced value in as text without brackets, so the carrier waited for 0.633 V instead of 0.567 V. | The threshold is written as v(vint) - 0.6 + {11e6 * isense}. The post's check that the carrier covers every window it reads caught the fault. |
| 11 | `model` bench | Under the capacitor fault the start-level deck stopped before its second event and the bench gave no value, so the fault would have read as a crash. | The deck's record had a fixed length, sized for the real capacitor. | The start-level and period decks take their record length from the capacitance measured first. |
| 12 | `model` bench | The capacitance deck read 367 fF at 0.59 V with rst high. | 0.59 V lies between the comparator's falling and rising trips, and the operating point found the tripped state. | The highest level is 0.575 V, below the falling trip, and a level with rst high or the bias off is refused. |
| 13 | `jitter` bench | At ss the operating point held 5 mV below the rising trip landed in the tripped state, even with a nodeset on the comparator's output. | Between its two trips the comparator has two operating points. | A nodeset on every internal node of the comparator and the bias, and the deck stops if out is not low. |
| 14 | `jitter` bench | A DC sweep gave a trip of 0.5877 V. | The sweep hopped between the two branches during gmin stepping. | The trip comes from a slow transient ramp (0.5975 V at tt). |
| 15 | `make layout` | Once the core's `extracted` key was set, `signoff extract signoff/core.toml` refused to run. | The key named the corrected netlist, which exists only after the extraction. | The key reads a `[vars]` entry that `make layout` empties for the extraction (`-D core_netlist=`). |

## 4 Run time

Each attempt at the macro run time is listed with its result. The first three were run on `packet_path`, the first two at tt, ss and ff at both source limits and the third at tt, against 8,510 accepted points and 32 s at tt with the set of logic item 1a.

| # | Attempt | Result |
|---|---|---|
| 1 | chgtol 1e-15 | 5,361 points at tt, but at ff and 1.98 V a frame flip-flop loaded with the clock low and only 8 clock edges came. Rejected. |
| 2 | chgtol 1e-14 | Clock edges lost at every corner. Rejected. |
| 3 | device bypass (bypass=1) | 5,049 points, and the second packet was lost at tt. Rejected. |
| 4 | The carrier only around each event, through smooth gates, in `convert` and `packets` | `convert` at tt from 89,000 to 62,000 points; 19,000 steps of 1 to 10 ns remain inside the carrier's spans. |
| 5 | Records that end at the event the figures need, and one period a point in `linearity`, `supply` and `ripple` | Every figure within 0.007% or 0.0002 points of the old settings at tt and ss (README, section 6.1). Each macro run at tt alone: 126 to 300 s of CPU. |


## 5 Reset injection and the wiring on vint

The reset NMOS (W 0.42, L 0.7 um) holds about 3 fC of channel charge with its gate at the rail, and part of it lands on vint at turn-off. That charge follows the rst swing, which is the rail, so the start level, and with it the period, moved with the source (circuits item 24). The start levels below are vint just after the reset ends, from `signoff sim signoff/piatik.toml core --corner C --at vdd=1.62,1.98` on the extracted core, before the dummy (Magic's netlist, commit 6954c45) and after it (corrected netlist, 9.2 um MIM). The shift is the core bench's own period change between the two source limits.

| Corner | Start level before, 1.62 and 1.98 V (mV) | Shift before (%) | Start level after, 1.62 and 1.98 V (mV) | Shift after (%) |
|---|---|---|---|---|
| tt | -3.16, -4.22 | 0.334 | +2.89, +3.45 | -0.011 |
| ss | -3.04, -4.33 | 0.288 | +3.24, +3.71 | -0.048 |
| ff | -2.93, -4.00 | 0.390 | +3.06, +3.48 | +0.066 |

The extracted core put 17.8 fF between vint and vss (circuits item 26). The integrator, the comparator and a lone MIM were extracted apart with `signoff extract`, on the 9.0 um layout, and the table below says where that capacitance lies.

| Part | fF | Kind |
|---|---|---|
| MIM plate, met4 over met3 inside the capm outline | 7.11 | counted beside the kit model's own terms, now taken out |
| top plate's lead across the bottom plate's margin | 0.12 | real |
| top plate's edge and stub to substrate | 1.57 | real |
| the integrator's own pins and channel | 1.73 | real |
| the comparator's input wiring | 3.30 | real |
| core-level routing, mostly a 14.7 um met3 column | 3.94 | real, the column now about 5.5 um |

The kit's model of the 9.0 um MIM holds 161.1 fF of area and 6.82 fF of perimeter at tt. The lone MIMs from 3.5 to 13 um fit Magic's plate coupling as 84.14 aF/um2 of met4 plate and 25.9 aF/um of its edge within 0.4 aF, and the first figure is Magic's own met4-over-met3 value. The double count is therefore about 3% of the 231 fF on vint, not the 8% first feared. With it taken out, the gain at tt is 7.015 kHz/nA on the core alone, 7.014 in `convert` and 7.057 in the model.
