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

## 2 Logic and mapping

| # | Part | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | packetizer netlist | In ngspice the mapped cells loaded a wrong first frame, or never cleared ring_en, when the clock had 5 ns edges and the step control was loose. | The step control missed the latches' switching. | The ring's clock driver gives edges under 1 ns. |
| 1a | packetizer in the macro | With clean sub-nanosecond clock edges the mapped cells still sent 1111 or 1000 for address 5 in `convert` at ss and ff, and in the `packet_path` bench at every corner. | The default charge tolerance (1e-14 C) is larger than the charge on the cells' latch nodes, and trapezoidal integration rang on their fast edges. At ff even reltol 1e-4 with chgtol 1e-16 failed. | Every simulation runs with Gear integration, reltol 1e-4, abstol 1e-15 and chgtol 1e-16; `packet_path` sends 1101 then 0 at every corner and at both source limits. A run takes about 2.5 times as long. |
| 2 | packetizer mapping | Yosys reported data and ring_en as undriven after dfflibmap. | It did not know the cells' pin directions. | The Liberty file is read with `read_liberty -lib` first. |
| 3 | packetizer bench | The RTL bench never reset the flip-flops. | rst_n was set in its declaration, which gives no falling edge. | rst_n and start start unknown and are driven at 0 and 1 ns. |
| 4 | packetizer bench | The gate-level bench saw the old tx_en at an event. | tx_en changed at the same instant as the start edge. | tx_en is set 1 us before the event. |
| 5 | packetizer bench | With a planted bug the bench ended with a fatal error, which reads as a crash rather than as failed checks. | `$fatal` on any failed check. | The bench prints its counts and ends normally; the counts are the figures. |

## 3 Measurement

| # | Part | Failure | Cause | Fix |
|---|---|---|---|---|
| 1 | `core` bench | At tt the period moved by 0.8% between runs with default tolerances, with 0.2 us and 0.5 us maximum steps. | The default reltol of 1e-3 and abstol of 1e-12 A are coarse against a 3 nA ramp. | The configuration sets reltol 1e-4 and abstol 1e-15 for every simulation; a tighter run (reltol 1e-5, chgtol 1e-17) agrees within 0.01%. |
| 2 | wrdata reader | A last line cut in mid-number was read as a number. | "1.000" parses. | A file that does not end with a newline is refused. |
| 3 | envelope | The carrier amplitude was off by 3% when the node drifts at 2 kV/s. | The fit had only an offset. | A slope term in each window's fit. |
| 4 | `ring` bench | Trapezoidal ringing in the 0 V meters read the flip-flop current as 3.9 uA at ff and 1.62 V; it is about 0.16 uA. | Trapezoidal integration on ideal meters. | Gear integration in that bench. |
