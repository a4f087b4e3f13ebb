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
| 28 | ring | The steered sink of item 3 drew its 0.457 uA at all times, 43% of the macro's 1.064 uA at 3 nA (`power` at tt), for a ring that runs about a ninth of the time. | Steering keeps the current flowing so that vbn sees no step. | The sink is cut while stopped, and its gate (hold) and the stage mirrors' gate (starve) are held on their own gate capacitance by switches that open before the sink's drain falls and close after it runs again. The stopped ring draws 0.24 to 0.45 nA at tt and at most 26.5 nA at ff and 70 C, and the macro 0.65 uA. This replaces the fix of item 3. |
| 29 | ring | The first packet after power-up cut 0.41 us from the first conversion (`convert` at tt, period shift 0.188%). | The held sink gate started at 0 V and took its charge from vbn at the first enable, a 135 mV dip in the ring bench. | The sink also runs while rst_n is low, with both hold switches closed, so both held nodes start from vbn and the release stops them as a packet does. |
| 30 | ring | At each stop the held sink gate fell 61 mV and starve rose 38 mV (ring bench at tt). | The sink's drain, falling from 0.7 V to 0, coupled onto the isolated gates. | The switches open before the drain falls and close after the sink runs, so the swing reverses at the next enable. The first period after a 150 us stop is 0.990 to 0.998 of the next ones. |
| 31 | ring | The stopped ring drew 36 to 47 nA at ff and 1.98 V over 8 mismatch samples. | Leakage of the L 0.15 um cut switch through the held sink, and of the off stage switches. | Cut switch at L 0.5 um and stage switches at L 0.35 um: 14.9 and 26.5 nA at ff, 0.24 and 0.45 nA at tt. |
| 32 | ring | A dummy switch on vbn gated by feedb doubled the step at enable (8.1 against 3.9 mV). | feedb leads link by one gate delay. | Rejected. |
| 33 | bias, ring | The period's mismatch sigma was 12.0% at tt (`ring_sigma`), and `convert` at tt with mismatch samples 4 and 5 sent every bit at about 1.5 us, so no packet decoded. | The single-unit vbn diode gave 69% of the variance, the vbp diode 14% and the ring's PMOS diode 9%. | A vbn diode of three stacks of three units, a vbp diode of two stacks of two, and two W 2, L 4 um copies in the ring's PMOS diode and each stage source: 6.4% (section 6). |
| 34 | ring | With two W 5.8, L 10.5 um sinks the period reached 1.507 us at ff devices, 0 C and passives high. | The wide sink made ff devices 39% slower than ss at equal passives, which adds to the resistor corner. | Four sink units of W 1.6, L 3.15 um (section 6, attempt 4). |
| 35 | ring | The drawn ring ran 5 to 7% slower than its schematic (`signoff run signoff/ring.toml`: 0.913 against 0.963 MHz at tt), and its slowest mismatch sample at ss reached 1.287 us, inside the window but not 5% inside it. | 16 to 23 fF of wiring on each stage node, 2 to 4 fF of it between neighbouring stage tracks. A weighted track order and free tracks gained about 1% for 10 to 19% more area. | The stage capacitors are W 5.14 in place of 5.5 um, which centres the drawn ring's combinations in the window. |
| 36 | modulator | switch_ron_drawn was 168.6 ohm at ss with four fingers of 1.75 um and one contact column each, against 120.8 ohm on the schematic. | Magic's rc extraction charges about 185 ohm for each n-diffusion licon, and the narrow strips held five licons each. | Two fingers of 3.5 um with three contact columns a strip: 151.2 ohm. |
| 37 | modulator | KLayout's DRC found 27 mcon spacing errors (ct.2) in the switch. | Two contact columns at the licon pitch of 0.34 um put the mcons 0.17 um apart, under the 0.19 um rule. | The licon columns stay at 0.34 um under one li strip, and the mcons are spread over the strip at their own pitch. |
| 38 | oneshot, comparator | With packets enabled the conversion ran 23 ns long at tt and 47 ns at ff (`convert`, steady period shift 0.049% and 0.096%), while the reset ran 11 to 12 ns short. | At each enable the ring's held sink gate joins vbn, and vbn was still 1.1 to 1.6 mV high, and vdd less vbp 1.0 to 1.6 mV high, when the reset released vint 0.43 to 0.53 us later. The one-shot's extension ran short, and the comparator's tail stood 1.0 to 1.2 mV higher over vint. As the bias settled over the ramp, the tail fell back and drew about 0.16 fC from vint through the input pair's gate capacitance. | An lvt NMOS gate of W 16, L 5 um (0.55 pF, two fingers) from vbn to vss in the one-shot: steady shift 0.0221% at tt, 0.0105% at ss and 0.0438% at ff (section 7, attempt 6). Twice that gate gave 0.027% at ff but slowed the bias start-up inside the core to 25.6 us at ss, against 20 us. |
| 39 | comparator | At fixed process, passives and source the core's gain fell by 4.5% at tt, 3.2% at ss and 5.4% at ff from 27 to 70 C, and rose by 1.6 to 3.6% at 0 C, which no trim at 27 C removes. | The lvt input device on vint (VSG 0.28 to 0.58 V) sat below node a at low vint, so it ran in triode over the first 0.13 to 0.33 V of the ramp. Its channel was then tied to fixed nodes, and the tail no longer followed vint, which added 7 to 45 fF over the ramp. VSG falls faster with temperature than the a diode's VGS, which stretched that range (section 8). | A regular-Vt pair of W 40, L 0.6 um, saturated from 0 V at every corner, with the rising-trip copy at 0.93 and the latch at 1.4 times the b diode to hold the trip, delay and hysteresis, and a 2.5 um MIM on the comparator's input to hold 7.0 kHz/nA at tt. The gain now moves by 0.20% at most from 27 C to 0 or 70 C. |
| 40 | trim | With one switch a weight and the bottom plates joined on met2 tracks through the array's channel, the extracted plates carried 3.7, 6.5, 11.7 and 16.9 fF for the 1, 2, 4 and 8 weights, so the 7 to 8 step was estimated at 1.75 times the others. | A floating plate leaves its wiring on vint in series with the unit, and the tracks of the four weights were of about the same length, not in proportion to the weights. | Each unit has its own switch under its MIM, joined to the plate by a straight met1 strip, so every unit carries 1.15 to 1.20 fF (extracted) and each weight is whole unit cells. |
| 41 | trim bench | In the first 16-code table the steps into codes 4, 8 and 12 at ff fell by 1.2, -0.1 and 0.9%, against 2 to 3% for the others. | The code was switched within 5 ns inside a reset. A switch cut off that fast left half its channel charge on its floating plate, which then drifted back through the next ramp and lengthened that period. | The pins move over 200 ns: 1.72 to 2.30% at every step at ff. |
| 42 | leakage bench | The first ramp run gave 26.8 pA for the array at ff and 35.3 pA with reset_leakage, against 30. | The replica switch's current also held the charging current of its own drain capacitance (0.34 fF at 3.8 kV/s up the ramp, 1.3 pA) and the solver's gmin, neither of which is leakage. | A second replica with its gate at -0.5 V carries the same two currents, and the difference is the channel's: 8.46 pA at ff, 12.1 pA with reset_leakage. |
| 43 | leakage bench | With the trim at its reset code, reset_leakage at ff rose from 3.69 to 8.41 pA. | The seven off units' plates were lifted about 0.28 V when the reset released vint at 5 us, and their switches then leak for seconds, which read as DC current from vint. | The held run sets code 1111, so that no plate floats (3.69 pA at ff), and the off switches are judged on the ramp (array_leakage). |
| 44 | trim | The array does not cover the crossings with steps of at most 4% at every corner. The step at code 0 is 3.97% at ss and 2.30% at ff, and code 15 at ss_passives_low gives 7.20 kHz/nA, 2.9% above 7.0. | The unit of 1.75 um has 18% of its capacitance at tt in the perimeter term, which runs from 0.03 to 0.35 fF/um over the capacitor corners, so it spans 5.8 to 8.6 fF while about 85 fF of wiring and comparator input on vint do not follow the corner. The step follows the unit, and it is largest at low codes, where vint carries least. Any unit large enough for the range at passives low exceeds 4% at ss. The same share moves the untrimmed gain from 6.711 to 6.637 kHz/nA at ss and from 6.876 to 6.906 at ff, and the crossings now span 5.70 to 8.40 kHz/nA against 5.76 to 8.35 (`signoff sim signoff/crossings.toml core`). | Closed by the drift's cure (section 8). With the comparator's input pair saturated, the comparator's capacitance on vint no longer grows at ss and hot, and the untrimmed crossings span 6.23 to 7.97 kHz/nA. The largest step at ss is 3.65% and the search trims every corner and crossing within 0.9% (`signoff sim` of the `trim` and `core` benches on commit 1b6038c, README section 4). |
| 45 | trim | In `convert` at tt the period at 3 nA is 47.74 us against 47.60 us on the commit before the array (gain_3na 6.982 against 7.002 kHz/nA), while the core alone keeps 7.003. Open. | convert starts with vint at 1.5 V, and the discharge at power-up pushes the seven off plates about 1.2 V below vss. They stop about 0.15 V low (-0.157 V at the release) and recover by about 10 mV in 380 us, so each swings from -0.147 to +0.358 V at 400 to 500 us, against 0 to 0.49 V in the core bench. An off plate's level, and with it the gain, follows the power-up history. | Not fixed. Holding every plate at vss during each reset fixes its level, but a switch toggled at every reset puts its channel charge on the plate. A second switch from each plate to vint, on while the unit is off, leaves no floating plate at about the same leakage (pending). |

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
| 9 | packetizer mapping | With the frame pin and the FM0 encoder, ABC mapped one gate to sky130_fd_sc_hd__lpflow_isobufsrc_1, an isolation cell for power domains. | The mapping script let ABC choose from every cell of the Liberty file, while the stock flow leaves the lpflow cells out. | ABC is given `-dont_use *lpflow*`, and the packetizer maps to 10 flip-flops and 37 ordinary gates. |
| 10 | event-driven packetizer | The `frames` bench with the packetizer as XSPICE primitives decoded no FM0 packet of addresses 4 to 7 at tt, and the line stopped changing after the first half symbol of A2. A deck that drove both netlists from ideal sources showed the a21oi on half, symbol and data ending high after clk rise 3. | Each gate had its own rise and fall delays from the Liberty (0.142 and 0.068 ns for that a21oi). data fell first and scheduled a rise, half rose 0.06 ns later and scheduled a fall that came due before the queued rise, and XSPICE kept the rise. | Each gate takes one delay, the mean of its rise and fall, so that a later input never schedules an earlier output event. Both netlists then sent the same edges for address 4 in that deck, and the bench decodes every address. |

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
| 16 | `ring` bench | A run at tt and 1.62 V read clk fall 10 before rise 10. | The operating point left the ring in its unstable equilibrium with clk high, which fell at 1.24 us. | Edges are counted from each enable. |
| 17 | signoff/ring.toml | signoff reported that no binding row is measured by a bench, and with the bias listed with `layout = ""` the period row was met on the schematic only. | The locked ring_clock_drawn is a stretch row, and the ring bench instantiates the bias. | A project row ring_period_drawn, and the bias drawn alone (build/layout/bias.gds) and listed with its layout, where it passes DRC and LVS. |
| 18 | ring layout | The fault's `make layout` failed in its copy with "tracks cannot be ordered". | The offset search tested pins before snapping them and broke ties in hash order, so another process could pick an offset that the frame refused. | Pins are snapped as the frame places them and nets are summed in sorted order, and the same GDS came out under ten hash seeds. |
| 19 | cost benches | The first modulator and packetizer cost benches, which chose their load with `.if` on a parameter, ended with "Undefined parameter [rrdl]" and a fatal error in ngspice. | ngspice's `.if` handling in a deck that includes the kit's model files lost the kit's own parameters. | The cost decks use no `.if`. Each variant is a bench of its own, and a signal is held by a parameter that scales its source. |
| 20 | cost runs | A copy of a run deck rerun with plain `ngspice -b` took two threads (1 min 45 s of user time in 58 s). | signoff sets num_threads=1 in the run folder's .spiceinit, which the copy lacked. | Every copy gets that .spiceinit, and no CPU time of a run without it is quoted. |
| 21 | `ring` bench | The stop margin read 861 to 937 ns in four of eight mismatch samples at ff and 1.98 V, against 0.1 to 7 ns in the others. | In those samples stage 1 passes half the rail just before clk's fourth fall, and the crossing was searched from that fall, so the next period's crossing was found. | The crossing is searched from clk's fourth rise, and the margin may be negative. |
| 22 | convergence study | The reference runs' records were refused with "time does not increase". | At reltol 1e-6 steps of a few femtoseconds late in the record print as equal times in ngspice's ten digits. | The study's reader keeps the later of two rows with equal times and still refuses a decreasing time. |
| 23 | `supply` and `ripple` without XSPICE | The first runs stopped with "name.txt: no such variable". | `$name.txt` in a control block reads as a variable called name.txt. | The file name is written `supply_{$name}.txt`. |
| 24 | `supply` without XSPICE | At 1.98 V the post found one event where two were needed. | The run stopped as event passed 0.9 V, below the half-rail level of 0.99 V at which the post finds edges. | Each record runs on for 20 ns after the stop. |
| 25 | ring bench without XSPICE | 18 of 48 sample runs and three nominal runs stopped with "Timestep too small" at the second packet's stop, after ngspice warned that en's PWL had times that do not increase. | `$&` prints six significant digits, so the 0.2 ns edge placed after clk rise 5 near 167 us printed as one time. | The control block builds each PWL as a vector and alters the source with it, which keeps every digit; every run then passed. |
| 26 | ring bench at the crossings | At reltol 1e-5 two runs stopped with "Timestep too small" at 162 us, on the branch of the en source, and ngspice then started the whole transient again at each later `resume`, so two more runs took over 20 CPU-minutes. | The second rise of en lay in the PWL that the control block had altered at the first stop, and ngspice does not step onto the corners of an altered PWL, so a 2 us step met a 0.2 ns edge. | en is a PWL of rises written in the deck less a PWL of falls that the control block alters at clk rise 5, when the steps are picoseconds, through 1 kohm: seven of eight crossing runs then passed in 35 to 161 s. |
| 27 | ring bench at the crossings with KLU | At ss devices with passives low and reltol 1e-5 the run made no headway after the first stop, and with Sparse 1.3 it finished in 43 s. | Not found. The stopped ring holds its bias nodes on their own capacitance through off switches, and KLU may pivot badly on that matrix. | The ring bench solves with Sparse 1.3. KLU stays in the macro decks, where every run at every corner and sample finished. |
| 28 | ring bench, mismatch sample 6 at ff and 1.98 V | The run never counted a clock rise, ran to its end, and each later `resume` started the transient again. The pause at 5.1 us, amid the ring's start, also broke off on "Too many iterations without convergence" in another sample. | With en driven through its resistor the operating point of that sample settled with clk high and no stage switching, which the bench's wait for clk to fall never passed. | A nodeset puts clk low at the operating point, and the first pauses come at 4.9 and 161.9 us, ahead of each enable: all 57 runs of the ring bench and the 8 at the crossings then gave every figure. |
| 29 | FM0 reader tests | A lone pulse of two half symbols at 1.35 us read as 1.41 us, outside the reader's 0.72 to 1.40 us window, and the fallback fit then found 0.94 us with runs of three, so a short frame was refused as a missing change. | The carrier's envelope stretches every high line by about 0.1 us, because the piezo node recovers through about 110 ns when the switch opens, and one pulse gives the fit no opposite edge to average against. | The short frames of the tests keep at least two changes after the first, and are refused as short. A lone pulse is still refused, with another message. Whole frames read within 1% of their half symbol at both ends of the ring's window. |
| 30 | `frames` bench | The first run's log showed "doAnalyses: Too many iterations without convergence" at its first pause, and the run was stopped by hand. | ngspice prints that line at every `stop when` pause of a transient, as a short deck with one pause and no alter also did, and then goes on. | Nothing in the deck. A run is judged by its record and by `rusage all`. |
| 31 | `model` bench, trim step | With both codes read at 1 kHz the step at ff was 3.91 fF, and the model at code 4 was 3.45% under the transistors (`signoff sim signoff/piatik.toml model --corner ff`), against 1.5% at the reset code. The transistor gains at codes 4, 8 and 12 imply about 4.7 fF a code. | In the operating point an off unit's bottom plate sits at vss, so its switch has no drain voltage, and at ff and 70 C its conductance there shunts the plate at 1 kHz. Over a ramp the plate follows vint, and the switch then only leaks its 0.75 pA. | Codes 0 and 15 are read at 100 kHz, where the shunt is gone. The step is 4.7745 fF at ff at both 100 kHz and 1 MHz, and the error at code 4 is 1.74%. The reset code's capacitance is still read at 1 kHz, where at ff it reads 208.7 fF against 202.7 fF at 100 kHz, because seven of its units are off. |
| 32 | `model` bench, capacitance deck | Giving the deck its trim pins through four sources, with the same levels at the reset code, moved the capacitance at tt from 229.59 to 228.75 fF and model_agreement from 0.78% to 1.14%. Single levels at codes 0 and 8 jump by 1 to 5 fF between neighbours, while code 15, with every switch on, gives a smooth curve. | Not found. The jumps come with the operating point's path, not with the probe frequency (the same at 1 and 100 kHz), and remain with the flip-flop loads removed. They follow the off units, but every off plate read 0 V. | None yet. The figures of the run are given with this spread of about 0.4% in the reset code's capacitance. |
| 33 | `convert` at trim code 1001 | The gain at tt read 7.04904 kHz/nA, the same as at the reset code to the fifth digit, while the core alone falls by 2.5% from code 1000 to 1001. | The trim pins were driven by B sources whose value held a braced expression, `v = {code - 2 * floor(code / 2)} * v(src)`. ngspice puts the braces' content into the B source's expression without its grouping, so the source read code - 2 * floor(code / 2) * v(src): trim0, trim1 and trim2 sat at -6.4, -3.2 and -1.6 V at code 1000, and trim0 at -5.4 V at code 1001, every switch off. | Each bit is a parameter of its own (`.param bit0 = {code - 2 * floor(code / 2)}`) and the B source reads `{bit0} * v(src)`. At the reset code the switches were off as they should be, so the runs at code 1000 were not affected. |
| 34 | `frames` bench with the event-driven packetizer | Every run at ss_passives_low and ff_passives_high stopped with "Timestep too small" (step 6.25e-20 s), at tt none did. On copies of the run deck the stop fell on a source's breakpoint (the end of start's edge, or a PWL corner added to test it), on xmod.gate or a bridge's branch. | KLU with any XSPICE instance in this deck: a copy with the packetizer removed and one lone adc_bridge stopped in the same way, the same copy without the bridge ran, and the copy with the bridges ran with Sparse 1.3. A series resistance on the bridged outputs let ss_passives_low run and not ff_passives_high. | The bench solves with Sparse 1.3, at the same CPU as with KLU at tt (37.3 against 36.6 s for addresses 4 to 7), and every run at tt and at both crossings decodes 4 of 4 FM0 packets. |
| 35 | `ring` bench with nine clock pins | In the CI run of commit 1b6038c the run at ss_70c_1v62 measured no period, and the `model` bench at tt stopped on its ring run. Each log shows the first pause end the analysis and every later `resume` start it again from zero ("Note: run starting"), and the ring never clocked. | The operating point held the ring at its unstable equilibrium, the three stages at 0.61 V of a 1.59 V rail with run and clk high, in spite of the nodeset on clk. The three added clock pins moved the solver's path there at these two runs. At reltol 1e-5 the same deck left the equilibrium and gave 1.034 us. | A nodeset on every node of the stopped ring (clk and run low, stages 1 and 3 at the rail, stage 2 low) mended those two runs, but in the CI run of commit d81b23f mismatch sample 8 at ff and 1.62 V settled at the same equilibrium. The deck now holds those nodes with `.ic` while the operating point is found, so every transient starts from the stopped ring. The crossing then gives 1.0342 us, the 8 samples at ff and 1.62 V run, and the model bench at tt runs (`signoff sim` after commit d81b23f). |

## 4 Run time

Each attempt at the macro run time is listed with its result. The first three were run on `packet_path`, the first two at tt, ss and ff at both source limits and the third at tt, against 8,510 accepted points and 32 s at tt with the set of logic item 1a.

| # | Attempt | Result |
|---|---|---|
| 1 | chgtol 1e-15 | 5,361 points at tt, but at ff and 1.98 V a frame flip-flop loaded with the clock low and only 8 clock edges came. Rejected. |
| 2 | chgtol 1e-14 | Clock edges lost at every corner. Rejected. |
| 3 | device bypass (bypass=1) | 5,049 points, and the second packet was lost at tt. Rejected. |
| 4 | The carrier only around each event, through smooth gates, in `convert` and `packets` | `convert` at tt from 89,000 to 62,000 points; 19,000 steps of 1 to 10 ns remain inside the carrier's spans. |
| 5 | Records that end at the event the figures need, and one period a point in `linearity`, `supply` and `ripple` | Every figure within 0.007% or 0.0002 points of the old settings at tt and ss (README, section 6.1). Each macro run at tt alone: 126 to 300 s of CPU. |
| 6 | A clock driver three times wider in the ring (W 3 and 1.5 um), for sharper clk edges, on `packet_path` at tt and 1.98 V | 9,443 points against 9,462. The clock's slew does not set the bursts (section 4.1). Rejected. |
| 7 | Two clkinv_1 between the ring and the packetizer, on the same run | 9,999 points. Rejected. |
| 8 | A 0.5 us maximum step in `packet_path` in place of 50 ns | 53,488 points over tt, ss and ff at 1.62 and 1.98 V against 56,595 (5.5% fewer), every bit right in every run, and 307 s of CPU against 315 s. The points saved lie between the packets, where a step costs little. Not applied. |
| 9 | `convert` ending after one transmit-off period in place of four, on a copy of its run deck at tt | 48,901 points against 58,234 (16% fewer) and 199,840 Newton iterations against 234,280. The gain stays 7.00427 kHz/nA, the period shift moves from 0.04511 to 0.04525%, packets_ok stays 4 and event_excess 0, and the one transmit-off event is checked for a carrier drop. The four transmit-off periods of the full record agree within 0.07 ns. Not applied then; applied later to make room for the modes. In the records of the CI run of commit 5ceb04f, at tt, ss, ff and the 8 samples, the first transmit-off period lies within 0.00026% of the mean of the four, and both period shifts move by at most 0.00026 points with it alone. |
| 10 | `convert` at tt without its XSPICE counter, on a copy of its run deck, with tx_en switched by a PWL at the time the counter switched it and the record ended at the same event | 30,223 points against 58,234 (48% fewer), 136,914 Newton iterations against 234,280, and 237 s of CPU against 366 s (the two not run side by side). Gain 7.00434 against 7.00427 kHz/nA, period shift 0.04488 against 0.04511%, power 1.15282 against 1.15256 uW, packets_ok 4 and event_excess 0. A tx-on period takes 5,450 points against 10,650, a tx-off period 1,660 against 3,110. `ripple` at tt in the same way, each of its two runs ended where the counter ended it: 12,381 points against 23,902 and 57,072 Newton iterations against 97,911, with the quiet frequency 21.01709 against 21.01591 kHz and the shift 0.00811 against 0.01035%. The stand-ins for the counter are fixed to these runs, so they are measures and not benches. |
| 11 | Tolerance sets against a reference at reltol 1e-6 and chgtol 1e-18 in `packet_path` (section 4.2) | No looser set keeps every edge within 50 ps of the reference, because the ring's phase drifts. The logic converges at reltol 1e-4 and 3e-4 with chgtol 1e-16. |
| 12 | The macro decks and the ring bench without XSPICE: each deck pauses the transient at the edges of event (or of clk in the ring bench) with `stop when` and `resume`, and alters tx_en, the address or en between analyses (applied) | `convert` at tt 30,221 points against 58,234, `linearity` 28,901 against 55,609, `supply` 17,218 against 33,272 and a ring run about 6,400 points. Every figure of `convert`, `linearity`, `supply`, `ripple` and `packets` at tt, ss and ff, and of the 8 `convert` samples at tt, was compared on the same netlists (README, section 6.1). Gain and frequencies moved by at most 0.007%, but one, the 2 nA point of `linearity` at ss, by 0.061%; the shifts by at most 0.0025 points and the deviation by at most 0.0073 points, every packet decoded, and the modulation depth fell by 0.11 to 0.13 points. |
| 13 | The `frames` bench with all sixteen packets in one run, the carrier only around each packet, 18 and 10 us between starts, and the addresses altered between analyses | 113,456 points and 738 s of CPU at tt against the 300 s allowed a run (README, section 6.1.3). The carrier adds about 200 points to an FM0 packet of about 9,500, and the clock edges cost the rest. Each run now sends two packets of one code, 138 s at tt for two FM0 packets. |

| 13 | signoff/crossings.toml at the tolerances of signoff/piatik.toml (reltol 1e-4, chgtol 1e-16) in place of reltol 1e-5 and chgtol 1e-17, on `packet_path` at all eight crossings (`signoff sim` on a copy of the configuration outside signoff/, commit 014bf2f, 2026-12-25, two runs side by side) | Every run sent all 10 bits, with 8,708 to 9,964 points and 36 to 60 s of CPU against 28,949 to 33,037 points and 92 to 112 s in the CI run of commit 5ceb04f. The frame marker lost at reltol 1e-4 in an earlier version (logic item 1b) is not lost at any crossing, and section 4.2 found every clk, data and flip-flop edge kept in count and sense at this set. Applied. In the next CI run the ring bench measured no period at ss_70c_1v62 until its operating point was set (measurement item 35). |

### 4.1 Where a packet's points go

ngspice does not name the node that limits a step, so each block of the packet path was simulated alone over the window of `packet_path` (0 to 40 us, two address-5 packets, a 50 ns maximum step) with the tolerances of signoff/piatik.toml, by the design benches in benches/cost/. Each bench was also run with its signals held (active = 0) as its idle baseline, and a part's points are those it adds above that baseline. The packetizer and the modulator are fed the clk and data of the `packet_path` record at tt and 1.98 V, kept as PWL sources within 20 mV by piatik/pwl.py and played through a kit inverter, whose own points are taken out with the `cost_drivers` bench. Every run was `signoff sim signoff/piatik.toml BENCH --corner tt --at vdd=1.98 --at active=0,1 --samples 0 -j 1` on the working tree of branch wt-burst on 2026-12-25, beside three to seven other ngspice runs on the machine. The table gives the counts of `rusage all` for two packets.

| Part | Bench | Accepted, active | Accepted, idle | Added | Rejected, active | Newton iterations, active | CPU, active (s) |
|---|---|---|---|---|---|---|---|
| Whole packet path (bias, ring, packetizer, modulator) | cost_path | 9,462 | 1,021 | 8,441 | 4,022 | 43,088 | 49.2 |
| Ring and its bias into a lumped 17 fF load | cost_ring_load | 6,038 | 1,039 | 4,999 | 2,431 | 25,993 | 5.9 |
| Packetizer, clk through inv_1 | cost_packetizer | 6,630 | 2,072 | 4,558 | 1,979 | 28,168 | 20.9 |
| the clk inverter alone, into 20.5 fF | cost_drivers (clock = 1) | 3,379 | 2,445 | 934 | 373 | 10,041 | 0.1 |
| Modulator and piezo, data through inv_1 | cost_modulator | 2,039 | 1,284 | 755 | 257 | 5,848 | 0.2 |
| the data inverter alone, into 11 fF | cost_drivers (data = 1) | 2,756 | 2,445 | 311 | 124 | 6,582 | 0.1 |

Less their inverters, the ring adds 4,999 points, the packetizer 3,624 and the modulator 444, 9,067 in all, which is 7.4% above the 8,441 of the whole. The excess is the points at each clock edge that the ring and the flip-flops share in `packet_path` and that both parts count. A packet of five clock periods costs about 4,220 points above its idle baseline, of which the ring takes about 55%, the packetizer 40% and the modulator 5%. No run stopped on a time step too small.

The runs below were made in the same way, the last on a copy of the packetizer bench whose clk is the record itself, with the ring's own edges of about 1.2 ns.

| Run | Accepted, active | Accepted, idle | Added |
|---|---|---|---|
| Ring into five flip-flop clock pins and 8 fF (cost_ring) | 6,788 | 1,041 | 5,747 |
| Ring on its schematic, lumped load (cost_ring_load, `--schematic`) | 5,428 | 1,004 | 4,424 |
| Modulator on its schematic, without wire resistance (cost_modulator, `--schematic`) | 2,045 | 1,284 | 761 |
| Packetizer clocked by the recorded clk itself | 6,291 | 2,072 | 4,219 |

In the `packet_path` record, the points within 15 ns of each edge are 370 to 387 at an enable, 284 to 413 at a clk rise that changes data, 275 at one that does not, 189 to 202 at a fall and 270 at the fall that stops the ring. In the ring alone each clk edge is led by about 90 points in the 20 ns where sense, the Schmitt trigger's inner nodes, trigger and clk switch in turn, and each stage node's transition between the edges takes 10 to 40 more. The packetizer adds about 180 points in the nanosecond after each clk rise, at steps of 0.5 to 2 ps while its seven flip-flops switch, and about 80 at each fall.

The ring and packetizer benches were rerun at tt with their options replaced, on copies of their decks, to see what cuts the steps. The accepted points are given below.

| Options | Ring, lumped load | Packetizer |
|---|---|---|
| reltol 1e-4, abstol 1e-15, chgtol 1e-16 (signoff/piatik.toml) | 6,038 | 6,630 |
| the same with itl4 100 | 6,038 | 6,630 |
| reltol 1e-3 | 2,797 | 3,474 |
| reltol 1e-5 | 11,918 | 13,705 |
| chgtol 1e-15 | 3,943 | 4,202 |
| chgtol 1e-17 | 7,749 | 10,022 |
| abstol 1e-12 | 5,993 | 6,609 |

The bursts are set by truncation error, not by Newton. With the Newton limit raised from 10 to 100 iterations a time point, both runs were the same to the point, so no time point failed to converge and every rejected step (about 30% of the tries) was cut by truncation error. The points follow reltol roughly as its cube root (a factor of 1.9 to 2.2 a decade, where second-order Gear gives 2.15) and chgtol by 1.3 to 1.6 a decade, while abstol hardly matters. Under truncation control a node's full-swing transition costs about the same number of steps whatever its speed, because the step scales with the transition's own time. The bursts are therefore set by the number of nodes that switch at separate instants around each edge: first the ring's sense stage, Schmitt trigger and clock driver, then the packetizer's flip-flops and the gates behind them. The clock's slew does not set them, as attempts 6 and 7 show, and the packetizer's points with the ring's 1.2 ns edges and with an inverter's edges differ by less than the inverter's own.

In `convert` at tt a packet adds about 7,460 points over the carrier's 110 a microsecond, against 4,220 in `packet_path`, and 1,252 of its steps are under 1 ps against about 90. The cause was the XSPICE event counter that the decks then included, not the circuit. Short copies of `convert` (10 nA, release at 2 us, 32 us, one packet) gave 8,710 points in the 7 us from the event with the counter and 4,401 without it, the same with and without the carrier current, and 8,710 again with any one XSPICE instance left in (a lone adc_bridge, or a d_pullup driving a dac_bridge). One adc_bridge on start in `packet_path` raised its points from 9,462 to 17,941. Every deck with an XSPICE instance (`convert`, `linearity`, `supply`, `packets`, `ripple` and the ring bench) can be expected to pay this at every packet and in the carrier's spans, as `convert` and `ripple` do (attempt 10), while `packet_path` and `power` have none.

The counter costs nothing itself. An XSPICE instance anywhere in a deck makes ngspice control every step at a truncation tolerance (trtol) of one rather than its default of seven, and an explicit `trtol=7` in the options does not undo it. A copy of `packet_path` at tt and 1.98 V gave 9,451 points, 17,934 with one adc_bridge added, 17,934 again with that bridge and `trtol=7` set, and 17,940 without the bridge and with `trtol=1` (each run alone on its copy, `rusage all`). The decks with a counter therefore ran at an accuracy that their configuration does not name, seven times tighter than `packet_path`, which the convergence study of section 4.2 covers.

The cuts that keep every figure, with their measured effect, are these:

1. Benches without XSPICE instances (attempt 10), the largest cut found. The counter could be made of kit flip-flops, which cost device loads at every point, or the deck could stop at each event and switch tx_en between analyses in its control script, which adds nothing to the circuit.
2. `convert` with one transmit-off period in place of four (attempt 9).
3. A 0.5 us maximum step in `packet_path` (attempt 8), which saves points but hardly any CPU.
4. Looser tolerances, whose effect on the points is given above. They are the subject of a separate convergence study, and attempts 1 and 2 lost flip-flop states.
5. KLU as the linear solver in the macro decks, which run no .noise. On a copy of `packet_path` at tt and 1.98 V it gave 9,460 points against 9,462, every bit right, and its matrix factor and solve took 8.5 s against 17.0 s with Sparse 1.3, the solver that the runs use now. That is 12 to 17% of the run's CPU. The device loads, which take most of the rest, are not cut.

### 4.2 Tolerances chosen by convergence

`make convergence` (piatik/convergence.py) runs `packet_path` at each case with each option set and with a reference set (Gear, reltol 1e-6, abstol 1e-15, chgtol 1e-18). signoff writes each case's deck once (`signoff sim` of signoff/piatik.toml at tt, ss and ff, and of signoff/crossings.toml at ff_passives_high, ff devices at 70 C with resistors and capacitors high, at 1.62 and 1.98 V). ngspice then runs that deck with the option line replaced, every flip-flop output and data input saved, and `rusage all`. The raw figures of every run are in doc/convergence.csv. A set is sound where the edges of clk, data, ring_en and every flip-flop output (at half the rail) come in the same count and sense as in the reference and within 50 ps of it, and where its chgtol is under a tenth of the smallest latch node's charge.

The latch nodes are those of sky130_fd_sc_hd__dfrtp_1, the only cell in the packetizer that holds state. Each node's capacitance is Im(Y)/omega of a 1 A AC current into it at 100 MHz (10 MHz gives the same figures), at the lowest of the four states of clock and data, with the kit's own netlist, which carries no junction areas. The table below gives the storage nodes at ff and 1.62 V, which has the lowest rail (1.607 V at the cell).

| Node | Function | Capacitance (fF) | Charge at 1.607 V (fC) |
|---|---|---|---|
| a_543_47# | master latch | 2.606 | 4.19 |
| a_761_289# | master latch, inverted | 1.973 | 3.17 |
| a_1108_47# | slave latch | 2.017 | 3.24 |
| a_1283_21# | slave latch, inverted | 3.187 | 5.12 |

The smallest latch node charge is therefore 3.17 fC, and chgtol must stay under 0.317 fC. The inner nodes of the feedback stacks hold 0.20 to 0.31 fF and are not counted as latch nodes.

The runs below were made with `python3 -m piatik.convergence --cases ff_passives_high_1.98,ff_passives_high_1.62,ff_1.98,ff_1.62,tt_1.62` on the working tree of branch wt-conv on 2026-12-25, one or two runs at a time beside other helpers' runs, so the CPU figures are longer than alone. The reference was not run at ss or at tt and 1.98 V within the time available, so those cases are missing. Each cell gives whether the edges matched, then the worst edge offset in ps, accepted points and CPU seconds.

| Set (reltol, chgtol) | chgtol over 3.17 fC | ff_passives_high 1.98 V | ff_passives_high 1.62 V | ff 1.98 V | ff 1.62 V | tt 1.62 V |
|---|---|---|---|---|---|---|
| reference 1e-6, 1e-18 | 0.0003 | 126,491 pts, 546 s | 121,105 pts, 537 s | 126,167 pts, 562 s | 120,427 pts, 512 s | 127,830 pts, 564 s |
| 1e-5, 1e-17 (crossings) | 0.003 | same, 389, 29,996, 144 | same, 34, 29,068, 175 | same, 310, 29,740, 156 | same, 111, 29,069, 154 | same, 17, 31,127, 168 |
| 1e-4, 1e-16 (today) | 0.03 | same, 3607, 9,088, 61 | same, 2896, 8,748, 48 | same, 2817, 9,070, 48 | same, 2031, 8,705, 56 | same, 474, 9,478, 63 |
| 3e-4, 1e-16 | 0.03 | same, 7109, 6,377, 43 | same, 7141, 6,125, 42 | same, 6081, 6,394, 49 | same, 4641, 6,123, 35 | same, 729, 6,599, 46 |
| 1e-3, 1e-16 | 0.03 | lost (50 of 56 edges) | lost (56 edges, not those of the reference) | lost (60) | same, 16906, 3,685, 34 | lost (68) |
| 1e-4, 1e-15 | 0.32 | lost (76) | same, 4157, 5,265, 36 | lost (68) | same, 3305, 5,257, 36 | same, 3397, 5,734, 36 |
| 1e-4, 1e-14 | 3.2 | lost (136) | lost (30) | lost (42) | lost (48) | lost (42) |

No set but the reference meets the 50 ps rule. The offsets are those of the ring's clock, which integrates a phase error at every period: at reltol 1e-4 each ring period is 0.05 to 0.08% short at ff (0.01% at tt), so the tenth clock edge lies 2 to 3.6 ns early, and at reltol 1e-5 the error is 0.009% and 0.39 ns. Every data and flip-flop edge follows its own clock edge. Measured from the clock rise that caused it, the worst logic edge moves by 0.09 ps at 1e-5 and 1e-17, 1.42 ps at 1e-4 and 1e-16, 4.6 ps at 3e-4 and 1e-16, and 1.3 ns at 1e-3 and 1e-16 at ff and 1.62 V, which still kept its edges. A clock-relative rule (the same edges, logic within 50 ps of its own clock edge, and chgtol under 0.317 fC) would accept 1e-5 with 1e-17, 1e-4 with 1e-16 and 3e-4 with 1e-16, and 3e-4 is the cheapest of them, with 30% fewer points than 1e-4 in this bench. chgtol 1e-15 loses edges at 1.98 V and chgtol 1e-14 everywhere, as logic item 1a expects of a chgtol near the latch charge. Method trap, trtol and maxord were not tried.

The frame marker lost at reltol 1e-4 in `packet_path` at ff_passives_high and 1.98 V (logic item 1b) did not recur on the present netlists: 1e-4 with 1e-16 gives every edge of the reference there. The frame register's timing at the reference set is given in the next table, with each flip-flop's data input against clk's rise at half the rail and the largest entry of the kit's Liberty table for sky130_fd_sc_hd__dfrtp_1 in the Liberty file of the same process nearest in voltage and then in temperature. The tightest set-up is at frame_0 on the first rise of the first packet, and the tightest hold at frame_2, whose input changes through the other flip-flops one clock-to-output delay after the same rise.

| Case | Liberty | Set-up (ns) | Needed | Hold (ns) | Needed | Narrowest high (ns) | Narrowest low (ns) | Minimum pulse width |
|---|---|---|---|---|---|---|---|---|
| ff_passives_high, 1.98 V | ff_100C_1v95 | 450.5 | 0.395 | 0.250 | 0.036 | 651.6 | 483.3 | 2.5 |
| ff_passives_high, 1.62 V | ff_100C_1v65 | 460.2 | 0.444 | 0.426 | 0.107 | 684.1 | 485.9 | 2.5 |
| ff, 1.98 V | ff_100C_1v95 | 335.2 | 0.395 | 0.252 | 0.036 | 483.2 | 358.7 | 2.5 |
| ff, 1.62 V | ff_100C_1v65 | 340.7 | 0.444 | 0.426 | 0.107 | 503.5 | 357.7 | 2.5 |
| tt, 1.62 V | tt_025C_1v80 | 399.7 | 0.628 | 0.590 | 0.151 | 607.1 | 409.9 | 2.5 |

Set-up and pulse widths lie hundreds of nanoseconds from their limits. Hold is met by 0.21 ns at ff and 1.98 V, with no clock skew in the simulation, because every clock pin is one node. A step that jumps the clock edge by more than that hold window lets a flip-flop take the new data, which is how a loose step control loses a frame bit. The lost marker of item 1b was therefore an integration error, not a race of the circuit.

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

## 6 Ring period under mismatch and at the combinations

In the CI run of commit 62e2a9f, `convert` at tt with mismatch samples 4 and 5 sent every bit at 1.50 and 1.52 us, outside the ring's 0.75 to 1.35 us window and the decoder's 0.7 to 1.45 us, so no packet decoded. The period follows Iref and the ring's mirrors, all in weak inversion. The design bench `ring_sigma` (piatik/sigma.py, `signoff sim signoff/piatik.toml ring_sigma --corner tt`) shifts the threshold of each device group by 2 mV either way in the ring bench, and multiplies that sensitivity by the group's Pelgrom sigma from the kit's mismatch coefficients (nfet 3.356 mV um, pfet 5.856 mV um), each unit of a group carrying an equal part of its slope. The table below gives each group's sigma of the period and its share of the variance, before (commit 6f951fe, single-unit bias diodes) and after (commit 693f532).

| Group | Before, sigma (%) | Before, share (%) | After, sigma (%) | After, share (%) |
|---|---|---|---|---|
| bias vbn diode XMN2 | 9.99 | 68.8 | 3.84 | 36.6 |
| bias vbp diode XMP1 | 4.44 | 13.6 | 2.72 | 18.4 |
| bias degenerated PMOS XMP2 to XMP5 | 2.23 | 3.4 | 2.74 | 18.5 |
| bias vbp sink XMN1 | 1.42 | 1.4 | 1.85 | 8.5 |
| ring sink | 1.36 | 1.3 | 1.70 | 7.1 |
| ring PMOS diode | 3.51 | 8.5 | 1.78 | 7.8 |
| ring stage sources 1 to 3, each | 1.17 to 1.20 | about 1 each | 0.59 to 0.61 | about 1 each |
| stage NMOS, capacitors and trigger | under 0.5 | | under 0.5 | |
| total | 12.0 | | 6.36 | |

The eight fixed-seed samples of the ring bench at tt, 1.62 V, span 0.959 to 1.098 us on the schematic ring at commit 693f532, which is about what a 5% sigma gives over eight draws. The bias's vbn diode is now three stacks of three unit devices and its vbp diode two stacks of two, and the ring's PMOS diode and each stage source are two W 2, L 4 um copies.

The period at every combination of process, temperature and passives spans about 1.79 to 1, set by the resistor corner (about 1.35 to 1) and the temperature ratio of Iref (up to 1.11 to 1), against the window's 1.8 to 1. The sink's geometry was tried four times on the schematic ring over the eight combinations of signoff/crossings.toml, each result the shortest and longest period at both source limits.

| # | Sink | Shortest (us) | Longest (us) | Result |
|---|---|---|---|---|
| 0 | one W 5.8, L 4 um, steered (commit 62e2a9f) | 0.772 | 1.394 | ff, 0 C, passives high outside |
| 1 | two W 5.8, L 10.5 um | 0.808 | 1.507 | both ff corners with passives high outside |
| 2 | three W 2.4, L 4.4 um | 0.802 | 1.477 | outside |
| 3 | four W 1.8, L 3.7 um | 0.742 | 1.329 | ss, 70 C, passives low at 1.62 V outside by 1.1% |
| 4 | four W 1.6, L 3.15 um | 0.753 | 1.347 | all inside |

The drawn ring then ran 5 to 7% slower than its schematic (circuits item 35), and ff, 0 C, passives high reached 1.358 us at 1.62 V with the stage capacitors cut to W 5.2 um. They are now W 5.14 um, which places both ends of the combinations inside the window by under 1% (doc/crossings.md, section 3).

## 7 Period shift with the gated ring

The project row packet_isolation_tight asks for a period shift of at most 0.05% at every corner, where the steered ring of commit 62e2a9f gave 0.004 to 0.016%. The attempts below were each run with `signoff sim signoff/piatik.toml convert --corner tt,ss,ff --samples 0`.

| # | Attempt | tt (%) | ss (%) | ff (%) |
|---|---|---|---|---|
| 1 | gated ring with held bias nodes, schematic ring (commit 693f532, tt only) | 0.020 | | |
| 2 | the same ring drawn, its vbn track beside clk and the enable nets in the channel (1.8 fF from clk, 1.6 fF from the enable nets) | 0.102 | 0.158 | 0.011 |
| 3 | vbn and vbp tracks next to vss with a free track above them (0.06 fF from clk, 1.3 fF from the enable nets) | 0.045 | 0.020 | 0.087 |

The figures above count every tx-on period, and the first one after the release runs 1 to 18 ns short of the next three. The post of `convert` now also gives the steady shift, tx-on periods 2 to 4 against the tx-off periods, which packet_isolation_tight reads over the eight mismatch samples at tt and packet_isolation_tight_nominal at every corner. It also splits each period into the reset (event rise to fall), the ramp (event fall to vint's rise through 0.6 V) and the comparator delay (that crossing to the next event rise). The table below gives each part for attempt 3 as the mean of the four tx-on and of the four tx-off periods, from `convert` runs of the working tree of branch wt-iso on 2026-12-25 (ss on copies of attempt 3's extracted core and one-shot, kept outside signoff/ for that run).

| Corner | Reset on, off (ns) | Ramp on, off (ns) | Delay on, off (ns) | Shift (%) | Steady shift (%) |
|---|---|---|---|---|---|
| tt | 528.33, 540.06 | 46025, 45992 | 1036.4, 1036.4 | 0.04511 | 0.04902 |
| ss | 685.32, 697.27 | 47779, 47757 | 1196.3, 1196.3 | 0.01978 | 0.02035 |
| ff | 425.46, 436.43 | 47185, 47132 | 866.46, 866.47 | 0.08707 | 0.09615 |

The ramp's excess at ff, 53 ns, is 0.16 fC at 3 nA. The same deck at ff was run again with tighter tolerances, each set in a copy of the configuration outside signoff/, as given in the next table (Gear and abstol 1e-15 in every run). The 1e-5 record holds 775 time points that repeat at the eleven digits that wrdata prints, which the post refuses, so its figures come from the post on a copy with the repeats dropped. The 1e-6 run was stopped by signoff's 30-minute limit, and once more after 39 minutes of CPU under a longer limit, to free its core.

| reltol, chgtol | Shift (%) | Steady shift (%) | Reset on, off (ns) | Ramp excess (ns) | Lost charge (fC) | Analysis time (s) |
|---|---|---|---|---|---|---|
| 1e-4, 1e-16 | 0.08707 | 0.09615 | 425.46, 436.43 | 53.3 | 0.160 | 345 |
| 1e-5, 1e-17 | 0.08758 | 0.09663 | 425.46, 436.43 | 53.4 | 0.160 | 1012 |
| 1e-6, 1e-18 | not finished | | | | | over 2340 |

The lost charge does not shrink with the tolerance, so it is not an integration error. The runs at 1e-4 saved vbn, vbp, vdd, rst, the ring's enable, clock and held nodes, and the comparator's tail, a and b, all labelled in the extracted netlists. With packets enabled, vbn dips 3 to 5 mV and then stands 2 to 3 mV high within 100 ns of the enable, as the ring's held sink gate joins it, and is still 1.1 to 1.6 mV high when the reset releases vint, with vdd less vbp 1.0 to 1.6 mV high. The one-shot's extension therefore ends 11 to 12 ns early, and the comparator's tail stands 1.0 to 1.2 mV higher over vint at the release (tt and ff). Over the ramp the bias settles and the tail falls back, by the trip, to the level it has without packets. The tail is both source and body of the input device on vint, so its fall takes charge from vint through that device's gate capacitance. The 0.16 fC needs about 130 fF at 1.2 mV, some 60% of the device's gate oxide. That share was inferred from the charge balance and not measured through device currents. The other nodes coupled to vint (vdd, vbp, rst and the dummy's gate rstb) move by at most 4 mV against vint between release and trip, through at most 2 fF in all, which is a few aF. vint's swings of about 0.3 mV at each clock edge reverse within the packet.

The cure damps vbn with a gate capacitor from vbn to vss, placed in the one-shot's NMOS row, as given in the next table. A capacitor on vbn also slows the bias's own start-up, which core_bias_startup bounds at 20 us after the rail reaches 90% (3.56 us at ss without it). The lvt gates give 1.07 to 1.11 pF for W 32, L 5 um at vbn (ac run of the device alone at tt, ss and ff), and half that for W 16.

| # | Attempt | tt (%) | ss (%) | ff (%) | Start-up at ss (us) |
|---|---|---|---|---|---|
| 4 | ideal 1 pF from vbn to vss in the deck, attempt 3's core (steady shift) | | | 0.0304 | |
| 5 | lvt gate, W 32, L 5 um, 1.1 pF, drawn (shift, steady shift) | 0.0129, 0.0137 | 0.0061, 0.0065 | 0.0246, 0.0272 | 25.6, rejected |
| 5a | regular-Vt gate of the same size | | | | 21.8, rejected |
| 6 | lvt gate, W 16, L 5 um, 0.55 pF, drawn (shift, steady shift) | 0.0209, 0.0221 | 0.0101, 0.0105 | 0.0400, 0.0438 | 14.3 |

With attempt 5, vbn stands 0.5 to 0.65 mV high at the release at ff, the reset ends 3.6 ns early at ff and 3.7 ns at tt, and the ramp's excess is 16 ns at ff (0.05 fC). With attempt 6 the reset ends 4.9 ns early and the ramp's excess is 25 ns at ff. The start-up inside the core is 2.4 us at tt and 0 at ff (`signoff sim signoff/piatik.toml core_startup`), and the drawn core grows from 180.8 by 33.7 um to 193.0 by 35.4 um. Over the eight mismatch samples at tt the steady shift is 0.0181 to 0.0327% and every sample decodes four packets (`signoff sim` of a copy of the configuration that holds only packet_isolation_tight, `convert --corner tt --samples 8`). With the gate, the power at 3 nA from the block current bench is 1.154 uW at tt, the worst first event after power-up is 1.725 periods at ss against 2 (1.259 in the CI run of commit 91809d6), and the drawn core passes the DRC and LVS checks of `signoff run signoff/core.toml --only drc,lvs`.

The same eight samples were to lie 5% inside the window, 0.7875 to 1.2825 us, at tt, ss and ff and both source limits (row ring_period_margin). On the schematic ring at commit 693f532 they spanned 0.825 to 1.244 us. Drawn with W 5.5 um stage capacitors, the slowest sample at ss reached 1.287 us. With W 5.2 um and the first channel order the samples spanned 0.836 to 1.245 us. With W 5.14 um and the bias tracks moved beside vss, the CI run of commit 91809d6 gave 0.815 to 1.283 us, the slowest at ss and 1.62 V, 4.98% inside the upper edge. A new layout renumbers the extracted devices, so each layout draws the samples afresh, and a sigma of about 6% leaves the eight samples little room on both sides while the combinations fill the window. The row stands in signoff/pending with that figure.

## 8 Gain drift with temperature

A part is trimmed once at 27 C and 1.8 V, so its gain must hold about 1% from 27 C to 0 and to 70 C at fixed process, passives and source. The table below gives the core's gain at 3 nA from `signoff sim signoff/core.toml core --corner C --at temp=0,27,70`, at each corner's own source and, with `--at vdd=1.8`, at 1.8 V, on the extracted core of commit a41342c (before) and of the working tree of branch wt-drift on 2026-12-25 (after). The changes are from 27 C.

| Corner | Source (V) | Before, 0, 27, 70 C (kHz/nA) | Before, change at 0 and 70 C (%) | After, 0, 27, 70 C (kHz/nA) | After, change at 0 and 70 C (%) |
|---|---|---|---|---|---|
| tt | 1.8 | 7.191, 7.004, 6.691 | +2.67, -4.47 | 7.035, 7.045, 7.050 | -0.15, +0.07 |
| ss | 1.62 | 6.711, 6.603, 6.390 | +1.64, -3.22 | 6.282, 6.295, 6.303 | -0.20, +0.13 |
| ss | 1.8 | 6.714, 6.604, 6.389 | +1.68, -3.25 | 6.287, 6.298, 6.304 | -0.17, +0.10 |
| ff | 1.98 | 7.526, 7.267, 6.876 | +3.56, -5.39 | 7.912, 7.922, 7.923 | -0.12, +0.02 |
| ff | 1.8 | 7.525, 7.267, 6.879 | +3.54, -5.35 | 7.906, 7.917, 7.919 | -0.13, +0.03 |

### 8.1 Cause

The design bench `vint_split` (benches/vint_split.sp) holds vint at 24 levels from 0 to 0.575 V and takes the admittance at 1 kHz of each element on it through its own ammeter: the comparator's input, the integrator as a whole, and a lone MIM, reset switch and dummy of the integrator's sizes at the same gate levels. The comparator's part is split into the gate-drain term of the input device XM1, from its operating point's gate-drain capacitance and the swing of node a, and the rest, which goes to the tail (source and body). Each figure below is the charge over the ramp divided by its swing, from `signoff sim signoff/piatik.toml vint_split --corner C --at temp=0,27,70` on the schematic blocks of commit a41342c's circuits.

| Corner | Comparator input, 0, 27, 70 C (fF) | Of it, XM1 gate to drain (fF) | MIM (fF) | Reset switch (fF) | Dummy (fF) |
|---|---|---|---|---|---|
| tt | 14.1, 19.5, 29.6 | 2.3, 4.5, 9.7 | 174.84 | 0.37 | 2.01 to 2.03 |
| ss | 7.2, 10.5, 17.7 | 0.4, 1.2, 3.9 | 198.93 | 0.40 to 0.41 | 2.07 to 2.08 |
| ff | 25.4, 32.7, 45.4 | 7.2, 10.9, 17.8 | 152.47 | 0.33 to 0.34 | 1.94 to 1.96 |

The integrator's elements move by 0.02 fF at most over temperature, and the comparator's input by 10 to 20 fF, which matches the gain's drift. At vint = 0 V the source-drain voltage of XM1 is 8 to 28 mV at every corner and temperature, so the device is in triode, and it reaches 0.1 V only from vint = 0.125 V (ss, 0 C) to 0.325 V (ff, 70 C). Its tail is vint plus a VSG of 0.28 to 0.58 V, while node a is the NMOS diode's 0.50 to 0.59 V. In triode the channel is tied to node a, and the tail no longer follows vint, so both terms grow. At ff the comparator's input is 106, 119 and 134 fF at 0 V, 15, 31 and 58 fF at 0.2 V, and 2.2, 2.8 and 4.4 fF at 0.4 V, at 0, 27 and 70 C. The lvt device's VSG falls by 0.14 V from 0 to 70 C at ff, against 0.05 V for the diode (each device alone at 200 nA, in ngspice outside signoff), so the triode range reaches further up the ramp when hot. The rise towards the trip, 9 to 25 fF at 0.5 to 0.575 V, is the pair sharing its current and is nearly the same at every temperature.

### 8.2 Attempts

The input device must stay saturated from 0 V, so its VSG must exceed the a diode's VGS by about 0.15 V at every corner, while the tail keeps about 0.15 V under a 1.62 V source at the trip. At 100 nA that window is about 0.74 to 0.87 V at ss and 0 C. Attempts 2 to 4 swapped the comparator in copies of the `vint_split` decks of the runs above, run with ngspice outside signoff, and the delays are from `signoff sim signoff/piatik.toml comparator` (schematic blocks, 1 nA slope, tt, ss and ff).

| # | Input pair and trip devices | Comparator input at ff, 0, 27, 70 C (fF) | Delay, tt, ss, ff (us) | Result |
|---|---|---|---|---|
| 1 | lvt W 10, L 2.5 um, copy 0.97, latch 1.33 (as was) | 25.4, 32.8, 45.4 | 0.736, 0.928, 0.505 | triode at low vint |
| 2 | lvt W 1.25, L 20 um, in strong inversion | 28.1, 32.4, 39.4 | not run | saturated from 0 V, but the pair's linear range spans most of the ramp, so the tail follows vint only in part |
| 3 | regular Vt W 40, L 0.6 um, copy 0.97, latch 1.33 | 6.2, 6.3, 6.4 | 1.258, 1.559, 0.944 | too slow |
| 3a | as 3, drain area of a four-finger array | | 1.123, 1.396, 0.837 | too slow, static trip 1.2 mV later |
| 4 | regular Vt, 24 fingers of W 0.42, L 2.5 um a side | 5.5, 5.8, 6.2 | 1.098, 1.333, 0.830 | too slow |
| 5 | as 3a, copy 0.94 and 0.91 | | 0.777, 1.039, 0.492 and 0.420, 0.671, 0.138 | static trip -2.7 and -4.2 mV at tt |
| 6 | as 3a, copy 0.93, latch 1.4 | 6.2, 6.3, 6.4 | 0.644, 0.907, 0.353 | cure |

With the regular-Vt pair at the old 0.97 copy the static trip came 1.2 mV later and the delay grew by 0.4 to 0.5 us. The pair's larger drain and overlap area and its lower gm/ID are the likely causes, and they were not separated. A copy at 0.93 releases b about 3 mV ahead of balance, which gives back the slope trip (2.70, 3.81 and 1.49 mV at tt, ss and ff against 3.09, 3.90 and 2.12), and the latch at 1.4 times the b diode gives back the hysteresis (12.5, 15.0 and 10.1 mV against 12.3, 14.1 and 10.4). The static trip offset over 16 mismatch samples at tt is 2.25 mV sigma (`signoff sim signoff/piatik.toml comparator --corner tt --samples 16`), against 3.4 mV for the lvt pair (circuits item 17).

With the excess gone, the extracted core gave 7.662, 6.845 and 8.604 kHz/nA at tt, ss and ff (`signoff run signoff/core.toml`), 8.604 being 1.7% under the row's 8.75. A 3 by 3 um MIM from the comparator's input to vss (19.8 fF at tt) gave 6.840 kHz/nA at tt, because its wiring adds about 6 fF, and placed in the comparator's NMOS row it added 810 um2 to the core. A 2.5 um MIM (14.0 fF at tt) among the comparator's upper rows gives 7.045, 6.295 and 7.922 kHz/nA at tt, ss and ff and leaves the core's area at 6,987 um2, which the W 40 um pair had set (6,837 before).

### 8.3 Cure

The comparator's input pair is a regular-Vt PMOS pair of W 40, L 0.6 um (four fingers a side in the ABBA ABBA array), with VSG 0.65 to 0.86 V at 100 nA. XM1's source-drain voltage at vint = 0 V is 0.18 to 0.28 V at every corner and temperature, and the comparator's input over the ramp is 5.9 to 6.4 fF at every corner from 0 to 70 C, within 0.25 fF at each corner, before the input MIM. With the MIM it is 20.05 to 20.28 fF at tt, 22.66 to 22.88 fF at ss and 17.84 to 18.06 fF at ff (`vint_split`). The rows rerun on the cure, from the working tree of branch wt-drift on 2026-12-25, are given below. Those on the macro are from `signoff sim signoff/piatik.toml BENCH --corner C --samples 0` on the extracted core.

| Row | Limit | Figure | Run |
|---|---|---|---|
| comparator_delay, every crossing | at most 1 us | 0.350 to 0.883 us | `signoff sim signoff/crossings.toml comparator` |
| comparator delay at tt, ss, ff | | 0.644, 0.907, 0.353 us | `comparator` bench |
| core_gain_3na, tt, ss, ff | 5.25 to 8.75 kHz/nA | 7.045, 6.282, 7.923 | `signoff run signoff/core.toml`, SIGNOFF PASS |
| rst_vint_coupling, tt, ss, ff | at most 1 fF | 0.337, 0.325, 0.358 | same run |
| core_gain_3na, every crossing | 5.25 to 8.75 kHz/nA | 6.284 to 7.918 (5.77 to 8.35 before) | `signoff sim signoff/crossings.toml core` |
| supply_shift_tight, tt, ss, ff | at most 0.2% | 0.083, 0.108, 0.100 (0.0087, 0.0646, 0.140 before) | `supply` |
| linearity, ss | at most 2% | 0.508 (0.514 before) | `linearity` |
| power_gated, tt | at most 1.3 uW | 1.150 (1.154 before) | `power` |
| packet_isolation_tight_nominal, tt, ff | at most 0.05% | 0.0097, 0.0161 (0.0221, 0.0438 before) | `convert` |
| gain_3na, tt, ff | 5.25 to 8.75 kHz/nA | 7.044, 7.922 | `convert` |
| gain_3na_mismatch, 8 samples at tt | 5.25 to 8.75 kHz/nA | 7.018 to 7.079 (6.915 to 7.151 before) | `convert --corner tt --samples 8` |
| packet_isolation_tight, same samples | at most 0.05% | 0.0079 to 0.0143 (0.0178 to 0.0325 before) | same run |
| function_mismatch, same samples | at least 4 | 4 in every sample | same run |
| model_agreement, tt | at most 3% | 0.958 | `model` |
| reset_leakage, tt, ss, ff | at most 30 pA | 1.74, 1.66, 3.69 | `leakage` |
| core_bias_startup, tt, ss, ff | at most 20 us | 2.4, 14.2, 0 | `core_startup` |
| powerup_first_event | at most 2 periods | 0.735 to 1.475 | `powerup` |
| powerup_period | 0.99 to 1.01 | 0.99757 to 1.00000 | `powerup` |

The model bench (`signoff sim signoff/piatik.toml model --corner ff,ss --at temp=0,27,70`) now gives a capacitance at vint of 204.2, 204.3 and 204.6 fF at ff and 255.8, 255.9 and 256.1 fF at ss, at 0, 27 and 70 C, against 215.1 to 236.5 fF and 239.5 to 252.5 fF before, and agrees with the transistors within 1.02%. The supply shift grew at tt and ss, where the frequency now rises by 0.08 to 0.11% from 1.62 to 1.98 V. The comparator's delay at the 1 nA slope moves by 49 and 67 ns across the source at tt and ss, against 33 and 44 ns with the lvt pair (`comparator` bench, delay_shift_ns). The likely cause, not separated, is the tail, which now stands about 0.3 V higher and leaves its current source less headroom at 1.62 V. The reset extension was not rerun, because the one-shot is unchanged. The steady period shift with packets also fell, to 0.0097% at tt and 0.0161% at ff, and to 0.0143% at most over the eight samples (`convert`). The cause was not traced, but it fits the smaller gate charge that a saturated pair moves when its tail settles after a packet's enable (circuits item 38).
