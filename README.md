# Piatik

Piatik is an open SKY130 uplink macro for a battery-less ingestible biosensing tag. A sensor current of 1 to 5 nA is converted to a pulse rate of 7 kHz/nA, and every conversion event sends an on-off-keyed backscatter packet (a header 1 and three address bits) into the tag's piezo transducer. The count is kept while the tag's own transmitter switches on the same supply. Every analog block is hand-written SPICE on the kit's devices, and the packetizer is SystemVerilog mapped to sky130_fd_sc_hd and simulated as the cells' transistors.

## 1 Design

The sensor current charges a MIM capacitor on vint. A continuous-time comparator fires when vint crosses the 0.6 V threshold vref, and the level-sensitive one-shot holds the integrator discharged while the comparator is high and for about 300 ns after it falls. That reset pulse is the conversion event. It also starts a packet: the packetizer enables the gated current-starved ring, whose 1 MHz clock shifts out {1, A2, A1, A0} to the NMOS switch across the piezo, and the ring stops after the fourth bit.

```
                 +---------------------------- core ---------------------------+
 isense ---+-----|-> vint -+-> comparator --trig--> one-shot --+--> rst        |
           |     |         |      ^  vref            ^  rst_n  |               |
           |     |   integrator   |                  |         |               |
           |     |   (MIM, reset) +--- vbp -- bias --+-- vbn   |               |
           |     +----------------------------|------|---------|---------------+
           |                                  |      |         +--> event (armed after release)
           |                                  |      v         v
           |                                  |    ring <-- packetizer <-- addr[2:0], tx_en, rst_n
           |                                  |      |  clk      | data
           |                                  |      +---------->|
           |                                  |                  v
           |                                  |              modulator (driver, switch, Rm) --> piezo
```

The event pin carries the comparator's trips only. The one-shot also holds rst high through the power-on hold and for one extension after rst_n rises, so a flip-flop clocked by the fall of rst, and cleared by rst_n, arms the gate that drives event.

The burst follows a reset straight away, while the capacitor integrates charge that the supply cannot move, and the ring's starving current is steered rather than switched so that the bias lines see no step (doc/failures.md, circuits item 3). The tag's rail is the 1 nF storage capacitor behind 10 kohm, so a packet's charge is recovered long before the next comparator decision.

## 2 Ports

The macro subcircuit is `piatik` in circuits/piatik.spice, with the ports below in this order.

| Port | Direction | Function |
|---|---|---|
| isense | in | sensor current, 1 to 5 nA, onto vint |
| vref | in | comparator threshold, 0.6 V |
| addr2, addr1, addr0 | in | address A2 A1 A0 |
| tx_en | in | high enables packets; sampled at each event |
| rst_n | in | low resets the packetizer and holds the integrator discharged |
| piezo | inout | modulator node to the transducer |
| event | out | one pulse per conversion; none during the power-on hold or at its release |
| vdd, vss | power | rail at the storage capacitor |

## 3 Blocks

Each block is one subcircuit in circuits/, with the reasons for its sizes beside the devices. Sizes come from the gm/ID tables of piatik/gmid.py and the starved-stage delay table of piatik/delay.py (`make tables`, written to build/tables).

| Block | File | Contents |
|---|---|---|
| integrator | integrator.spice | 9.0 x 9.0 um MIM (167 fF at tt), one reset NMOS of 0.29 um2 |
| comparator | comparator.spice | low-Vt PMOS pair 10/2.5 um in weak inversion, hysteresis in stage 1, common-source stage 2, output inverter |
| oneshot | oneshot.spice | level-sensitive reset, extension timed by Iref into a 27 fF MIM |
| bias | bias.spice | beta multiplier, about 100 nA a branch, with a start-up that turns off; 830 kohm of high poly in eight segments |
| ring | ring.spice | three starved stages with 200 fF lvt PMOS gate capacitors, NAND gating held through the clock's high phase, Schmitt trigger and clock driver |
| modulator | modulator.spice | two-inverter driver, 7 um NMOS switch, Rm of 3552 ohm high poly |
| packetizer | rtl/packetizer.sv | toggle handshake between event and ring clock, five-bit frame register; 7 flip-flops and 23 gates |
| core | core.spice, layout/core.py | integrator, comparator, one-shot and bias, drawn (section 4) |

### 3.1 Layout

The converter core is drawn by layout/core.py with gdstk, and every device size is read from circuits/, so `make layout` follows any change of size. The comparator's input pair is an interdigitated ABBA ABBA array with a dummy at each end, the rising-trip mirror is ABBA with dummies, the bias unit devices are interdigitated with dummies, and the eight resistor segments lie side by side with a dummy segment at each end. Every row has its well or substrate taps. rst runs over the blocks, away from vint, which stays on a short track between the integrator and the comparator.

The core measures 154.0 by 33.6 um (5,167 um2, core.area_um2 of `signoff run signoff/core.toml`). It passes Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, which also runs the row core_gain_3na on the extracted core and a planted layout fault (tests/faults/core_via_off_track.patch) that LVS must catch. The picture below is drawn from the GDS by layout/plot.py (`make layout-plot`).

![Converter core layout](doc/core_layout.png)

## 4 Results

The table below gives each row of the specification with its figure at the three corners (tt: 1.8 V, 27 C; ss: 1.62 V, 0 C, resistors and capacitors high; ff: 1.98 V, 70 C, low). All figures come from the schematic with estimated wire loads, from the run `signoff run signoff/piatik.toml` that .ci/run made on a clean clone of this project on 2026-12-24 (the run timed in section 6); none comes from an extracted layout yet.

| Row | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Gain f/I at 3 nA (gain_3na) | 5.25 to 8.75 | 6.987 | 6.560 | 7.011 | kHz/nA |
| Gain over 8 mismatch samples at tt (gain_3na_mismatch) | 5.25 to 8.75 | 6.912 to 7.048 | | | kHz/nA |
| Deviation from the best-fit line, 1 to 5 nA (linearity) | at most 2 | 0.328 | 0.375 | 0.272 | % of span |
| Frequency shift across a 1.62 to 1.98 V source (supply_shift) | at most 1 | 0.353 | 0.308 | 0.586 | % |
| Period, packets enabled against disabled (packet_isolation) | at most 1 | 0.0067 | 0.0035 | 0.0053 | % |
| Packets of addresses 1 to 5 decoded, at 1 and 5 nA (packets_decoded) | at least 5 | 5, 5 | 5, 5 | 5, 5 | |
| Modulation depth at 1 and 5 nA (modulation_depth) | at least 10 | 81.9, 81.9 | 80.4, 80.4 | 80.7, 80.7 | % |
| Switch on-resistance (switch_ron) | at most 180 | | 120.8 | | ohm |
| Average supply power at 3 nA (power) | at most 5 | 1.904 | | | uW |
| Events with a correctly decoded packet (function_tt, function) | at least 4 | 4 | 4 | 4 | |
| Bias start-up after a supply step (bias_startup) | at most 20 | 0 | 0 | 0 | us |
| Packetizer bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0, 0 | | | |
| Ring clock (ring_clock, stretch) | 0.8 to 1.2 | 0.947 | 0.807 | 1.172 | MHz |
| Shift under 50 mV, 1 MHz ripple (ripple_shift, stretch) | at most 0.5 | 0.0002 | 0.0003 | 0.0001 | % |
| Ring period at 1.62 and 1.98 V (ring_period_supply, project row) | 0.75 to 1.35 | 1.078, 1.032 | 1.239, 1.196 | 0.886, 0.854 | us |
| Bits right in two packets at 1.62 and 1.98 V (packet_path_supply, project row) | at least 10 | 10, 10 | 10, 10 | 10, 10 | |

A bias start-up time of 0 means that Iref settles within 5% before the rail reaches 90% of its final value. The model, the OpenROAD flow and the drawn core are not built yet, so their rows are not measured (section 7). The logic rows come from Icarus, not from a corner.

## 5 Use

Two commands do all of the set-up on a fresh machine of this kind (with ngspice, Yosys, Icarus Verilog, the SKY130 kit under PDK_ROOT and the `signoff` command installed). The first builds the packetizer and runs the whole macro at typical, printing its figures; the second runs the tests.

```
make typical
make test
```

`make signoff` runs the whole sign-off, and `make tables` writes the sizing tables. The Python code needs numpy and pytest, which the Makefile installs into build/venv.

## 6 Sign-off and CI

The project needs the sign-off command `signoff`, which judges the project's benches against the locked limits in signoff/piatik.limits.toml. Only a last line of SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the verdict is SIGNOFF OPEN.

CI (.ci/run) installs what it uses, builds everything from source, runs `signoff run` on each configuration in signoff/, prints signoff/pending and calls `make test`.

That run of .ci/run took 1666 s of wall time on 8 cores, of which `signoff run` took 1619 s; the verdict was SIGNOFF OPEN, with only the rows listed in signoff/pending failing, and `make test` gave 105 passed (108 after the packet-path tests of the next commit). The table below gives each deck's run time as ngspice's `rusage` reports it (elapsed time of a single-thread run, which is close to its CPU time on an unloaded core; eight runs shared the machine).

| Deck | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| convert (3 corners, 8 mismatch samples) | 11 | 7.3 to 8.5 | 89 |
| linearity | 3 | 10.9 to 12.3 | 35 |
| packets (1 and 5 nA) | 6 | 4.0 to 8.2 | 36 |
| supply | 3 | 5.9 to 8.1 | 22 |
| ripple | 3 | 4.3 to 4.6 | 13 |
| packet_path (two sources) | 6 | 0.6 to 0.8 | 4 |
| ring (corners and two sources) | 9 | 0.2 to 0.3 | 3 |
| switch, startup | 4 | under 0.1 | under 1 |

The macro runs miss the plan's bound of 5 CPU-minutes a run. The cause is the tolerance set that the packetizer's cells need to simulate correctly (Gear integration, reltol 1e-4, chgtol 1e-16; doc/failures.md, logic item 1a), which made each run about 2.5 times longer. CI still fits its 30-minute aim.

## 7 Open items

Every row not yet met and every part of the specification not built yet stands in signoff/pending, which CI prints. The design failures met so far are in doc/failures.md, and the review findings with their tests are in doc/design_review.rst.

## 8 References

- Body Dust: Ultra-Low Power OOK Modulation Circuit for Wireless Data Transmission in Drinkable sub-100 um-sized Biochips, section III (modulator and piezo model).
- Body Dust: Feasibility study on signal transmission for sub-100 um-size active wireless biosensors, sections 2.2 and 4.3.
