# Piatik

Piatik is an open SKY130 uplink macro for a battery-less ingestible biosensing tag. A sensor current of 1 to 5 nA is converted to a pulse rate of 7 kHz/nA, and every conversion event sends an on-off-keyed backscatter packet (a header 1 and three address bits) into the tag's piezo transducer. The count is kept while the tag's own transmitter switches on the same supply. Every analog block is hand-written SPICE on the kit's devices, and the packetizer is SystemVerilog mapped to sky130_fd_sc_hd and simulated as the cells' transistors.

The datasheet is doc/datasheet.md, with the electrical characteristics at every corner, the main curves, the real-number model and the packetizer's timing.

## 1 Design

The sensor current charges a MIM capacitor on vint. A continuous-time comparator fires when vint crosses the 0.6 V threshold vref, and the level-sensitive one-shot holds the integrator discharged while the comparator is high and for 297 to 499 ns after it falls (the reset extension over the corners, from the model bench of the run in section 6.2). That reset pulse is the conversion event. It also starts a packet: the packetizer enables the gated current-starved ring, whose 1 MHz clock shifts out {1, A2, A1, A0} to the NMOS switch across the piezo, and the ring stops after the fourth bit.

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
| core | core.spice, layout/core.py | integrator, comparator, one-shot and bias, drawn (section 3.1) |
| model | model/ | real-number SystemVerilog model of the converter, ring and event logic around the packetizer RTL |

### 3.1 Layout

The converter core is drawn by layout/core.py with gdstk, and every device size is read from circuits/, so `make layout` follows any change of size. The comparator's input pair is an interdigitated ABBA ABBA array with a dummy at each end, the rising-trip mirror is ABBA with dummies, the bias unit devices are interdigitated with dummies, and the eight resistor segments lie side by side with a dummy segment at each end. Every row has its well or substrate taps. rst runs over the blocks, away from vint, which stays on a short track between the integrator and the comparator.

The core measures 154.0 by 33.6 um (5,167 um2, core.area_um2 of `signoff run signoff/core.toml`). It passes Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, which also runs the row core_gain_3na on the extracted core and a planted layout fault (tests/faults/core_via_off_track.patch) that LVS must catch. The picture below is drawn from the GDS by layout/plot.py (`make layout-plot`).

![Converter core layout](doc/core_layout.png)

### 3.2 Model and packetizer flow

The real-number model in model/ runs in Icarus. Its parameters come from block runs at the same corner, made by the `model` bench (piatik/model.py with the decks in benches/model/): the capacitance from the admittance at vint of the extracted core, the comparator's trip and delays from ramps at the 1 and 5 nA slopes, the start level, the one-shot's timing, the leakage and the ring. Its gain at 3 nA is compared with a separate transistor run of the extracted core. `make model-linearity` sweeps the model from 1 to 5 nA in 0.05 nA steps at each corner's parameters (doc/model_linearity.csv and .png, datasheet section 7).

The packetizer's testbench (tb/packetizer_tb.sv, `make logic`) drives the RTL and the mapped netlist from the model, and flow/run.sh takes the packetizer through the kit's stock OpenROAD flow for sky130hd at slow and fast corners (datasheet section 13). The flow's own `make lvs` fails as installed, so the packetizer's layout has no LVS.

## 4 Results

The table below gives each row with its figure at the three corners (tt: 1.8 V, 27 C; ss: 1.62 V, 0 C, resistors and capacitors high; ff: 1.98 V, 70 C, low). Every figure of the macro comes from the run `signoff run signoff/piatik.toml` that .ci/run made on a clean clone of commit 3af62de on 2026-12-25 (section 6.2). In that run the converter core is the netlist extracted from its layout, and the ring, modulator, packetizer cells and event logic are schematic. The rows marked core come from `signoff run signoff/core.toml` in the same CI run, on the extracted core alone.

| Row | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Gain f/I at 3 nA (gain_3na) | 5.25 to 8.75 | 6.992 | 6.749 | 6.815 | kHz/nA |
| Gain over 8 mismatch samples at tt (gain_3na_mismatch) | 5.25 to 8.75 | 6.875 to 7.038 | | | kHz/nA |
| Deviation from the best-fit line, 1 to 5 nA (linearity) | at most 2 | 0.424 | 0.502 | 0.348 | % of span |
| Frequency shift across a 1.62 to 1.98 V source (supply_shift) | at most 1 | 0.331 | 0.283 | 0.392 | % |
| Period, packets enabled against disabled (packet_isolation) | at most 1 | 0.0142 | 0.0038 | 0.0164 | % |
| Packets of addresses 1 to 5 decoded, at 1 and 5 nA (packets_decoded) | at least 5 | 5, 5 | 5, 5 | 5, 5 | |
| Modulation depth at 1 and 5 nA (modulation_depth) | at least 10 | 81.9, 81.9 | 80.4, 80.4 | 80.7, 80.7 | % |
| Switch on-resistance (switch_ron) | at most 180 | | 120.8 | | ohm |
| Average supply power at 3 nA (power) | at most 5 | 1.916 | | | uW |
| Events with a correctly decoded packet (function_tt, function) | at least 4 | 4 | 4 | 4 | |
| Bias start-up after a supply step, schematic bias (bias_startup) | at most 20 | 0 | 0 | 0 | us |
| Packetizer bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0, 0 | | | |
| Model gain at 3 nA against the transistors (model_agreement) | at most 3 | 0.62 | 0.78 | 0.37 | % |
| Packetizer routing violations (flow_violations) | 0 | 0 | | | |
| Packetizer setup slack, slow and fast Liberty (flow_setup_slow, flow_setup_fast) | at least 0 | 147.77, 149.31 | | | ns |
| Packetizer hold slack, slow and fast Liberty (flow_hold_slow, flow_hold_fast) | at least 0 | 0.135, 0.118 | | | ns |
| Ring clock (ring_clock, stretch) | 0.8 to 1.2 | 0.949 | 0.951 | 1.060 | MHz |
| Shift under 50 mV, 1 MHz ripple (ripple_shift, stretch) | at most 0.5 | 0.0009 | 0.0084 | 0.0067 | % |
| Core alone, gain at 3 nA (core_gain_3na, core) | 5.25 to 8.75 | 6.993 | 6.749 | 6.818 | kHz/nA |

The project's own rows are given in the next table, from the same runs.

| Row | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Ring period at 1.62 and 1.98 V (ring_period_supply) | 0.75 to 1.35 | 1.046, 1.037 | 1.052, 1.086 | 0.972, 0.944 | us |
| Ring period over 8 mismatch samples at 1.62 and 1.98 V (ring_period_mismatch) | 0.75 to 1.35 | | 0.792 to 1.284 | 0.755 to 1.120 | us |
| Bits right in two packets at 1.62 and 1.98 V (packet_path_supply) | at least 10 | 10, 10 | 10, 10 | 10, 10 | |
| Event pulses from t = 0 less the comparator's trips after release (event_conversions_only) | 0 | 0 | 0 | 0 | |
| Bias start-up inside the extracted core (core_bias_startup) | at most 20 | 0 | 4.2 | 0 | us |
| First event after release, in periods; worst of 1 and 5 nA, release at 2 and 60 us (powerup_first_event) | at most 2 | 1.023 | 1.251 | 0.999 | periods |
| First period over the next, same cases (powerup_period) | 0.99 to 1.01 | 0.9989 to 1 | 0.9997 to 1 | 0.9983 to 1 | |
| Current drawn from vint at 0.55 V, reset off (reset_leakage) | at most 30 | 0.63 | 0.56 | 2.26 | pA |
| Model gain at 3 nA (model_gain) | 5.25 to 8.75 | 7.037 | 6.802 | 6.843 | kHz/nA |
| Capacitance from rst to vint, extracted (rst_vint_coupling, core) | at most 1 | 0.230 | 0.219 | 0.253 | fF |

A bias start-up time of 0 means that Iref settles within 5% before the rail reaches 90% of its final value. The logic rows come from Icarus and the flow rows from OpenSTA on the routed packetizer, not from a corner. The model's figures come from its own parameters at each corner, and its dense linearity sweep is in the datasheet, section 7. The ring's mismatch range at ff and 1.98 V comes within 0.6% of the window's lower edge, which is the thinnest margin of any row. The blocks at the crossings of the specification's ranges are in doc/crossings.md. The three planted faults of this configuration were caught in the same run: the bias without its start-up failed bias_startup (100 us), the reversed address bits failed logic_bench (72 failed checks), and the capacitor of the wrong size failed model_gain (3.71 to 4.11 kHz/nA).

## 5 Use

Two commands do all of the set-up on a fresh machine of this kind (with ngspice, Yosys, Icarus Verilog, the SKY130 kit under PDK_ROOT and the `signoff` command installed). The first builds the packetizer and the core's layout and runs the whole macro at typical, printing its figures; the second runs the tests.

```
make typical
make test
```

`make signoff` runs the whole sign-off, `make layout` draws the core, `make crossings` runs the blocks at the crossings of the specification's ranges (doc/crossings.md), `make crossings-decode` decodes packets at those crossings, and `make tables` writes the sizing tables. `make logic` runs the packetizer's testbench and `make flow` the OpenROAD flow. After a sign-off run, `make plots`, `make model-linearity` and `make characteristics` redraw the datasheet's curves, the model's dense linearity sweep and its characteristics table from that run's records (SPEC names the run's spec folder, build/signoff/piatik/spec by default). The Python code needs numpy, pytest, gdstk and matplotlib, which the Makefile installs into build/venv; `make layout-plot` also needs KLayout's Python module.

## 6 Sign-off and CI

The project needs the sign-off command `signoff`, which judges the project's benches against the locked limits in signoff/piatik.limits.toml and signoff/core.limits.toml. Only a last line of SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the verdict is SIGNOFF OPEN.

CI (.ci/run) installs what it uses, builds everything from source, runs `signoff run` on each configuration in signoff/ (piatik, core and crossings), prints signoff/pending and calls `make test`.

### 6.1 Run time of the macro benches

The carrier runs only around each event, from about 2.5 us of ramp ahead of the threshold to about 11 us after the event (7.5 us in `packets`, which has no transmit-off window), and each record ends at the event its figures need. The tolerances stay as they were, because every looser set tried lost flip-flop states (doc/failures.md, section 4). The table below gives each macro deck's CPU time at tt on the extracted core, as ngspice's `rusage` reports it, run one at a time on an otherwise idle 8-core machine (`signoff sim signoff/piatik.toml BENCH --corner tt --samples 0 -j 1`, 2026-12-25).

| Deck | Accepted points | CPU time (s) |
|---|---|---|
| convert | 55,864 | 293 |
| linearity (five currents) | 51,868 | 300 |
| packets, 1 nA | 51,970 | 289 |
| packets, 5 nA | 49,166 | 264 |
| supply (three sources) | 30,505 | 160 |
| ripple (two runs) | 22,409 | 126 |

Every run is within the plan's 5 CPU-minutes, and linearity is at the bound, with no margin left.

The command benches and the jitter bench were timed alone in the same way on the sources that commit 0fdb43b holds, 2026-12-25, as given in the next table. The `model` bench's time is the sum of its seven decks' `rusage`, and the flow's is the user and system time of `time flow/run.sh` from an empty work area.

| Bench | CPU time (s) |
|---|---|
| model at tt (capacitance 1.5, start 2.2, comparator 2.1, one-shot 2.6, leakage 0.7, ring 14.8, period 3.6) | 27 |
| flow (stock OpenROAD flow with two cores, and two timing runs) | 67 |
| logic (RTL and mapped netlist in Icarus) | 3 |
| jitter at tt | 0.3 |

The new settings were checked against the old ones (carrier on throughout, a 50 ns maximum step in convert, three periods a point) on the same netlists, with the extracted core, at tt and ss (`signoff sim` of each deck in both versions, 2026-12-25). The largest differences are given below.

| Figure | tt, old | tt, new | ss, old | ss, new |
|---|---|---|---|---|
| Gain at 3 nA (kHz/nA) | 6.9923 | 6.9923 | 6.7492 | 6.7492 |
| Period shift, packets on and off (%) | 0.01425 | 0.01424 | 0.00382 | 0.00381 |
| Linearity frequencies, 1 to 5 nA (kHz) | 7.128 to 34.375 | the same | 6.899, 13.646, 20.248, 26.724, 33.086 | 6.899, 13.647, 20.248, 26.724, 33.086 |
| Linearity deviation (% of span) | 0.42422 | 0.42441 | 0.50146 | 0.50157 |
| Supply frequencies at 1.62, 1.8, 1.98 V (kHz) | 21.013, 20.977, 20.943 | 21.013, 20.977, 20.944 | 20.248, 20.222, 20.191 | the same |
| Supply shift (%) | 0.33043 | 0.33055 | 0.28333 | 0.28344 |

Gain and frequencies move by at most 0.007% and the shift and deviation figures by at most 0.0002 points, against the 0.05% and 0.05 points allowed.

### 6.2 CI run

The run of .ci/run on a clean clone of commit 3af62de, with an empty HOME, took 1381 s of wall time on 8 cores on 2026-12-25. signoff/core.toml, signoff/crossings.toml and signoff/piatik.toml each ended in SIGNOFF PASS, signoff/pending was empty, and `make test` gave 126 passed. The table below gives each deck's CPU time in that run as `rusage` reports it, with eight runs sharing the machine, which makes each run slower than alone (section 6.1). The `model` runs are the sum of their seven decks, and the flow's time is the user and system time that its tools logged.

| Deck | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| convert (3 corners, 8 mismatch samples) | 11 | 296 to 347 | 3,636 |
| packets (1 and 5 nA) | 6 | 257 to 304 | 1,707 |
| linearity | 3 | 284 to 319 | 921 |
| ring (corners, sources and 32 mismatch runs) | 41 | 15 to 24 | 779 |
| supply | 3 | 153 to 205 | 548 |
| ripple | 3 | 109 to 124 | 356 |
| packet_path (two sources) | 6 | 35 to 41 | 231 |
| model (seven decks a corner) | 3 | 29 to 35 | 98 |
| powerup, leakage, core_startup, startup, switch | 22 | under 7 | 71 |
| flow (stock OpenROAD flow and two timing runs) | 1 | about 60 | about 60 |
| crossings.toml, every bench | 42 | | 1,098 |

The run of .ci/run on a clean clone of commit 0fdb43b, which only moves the logic bench's files into its run folder and edits documents, took 1269 s on the same machine. It ended in SIGNOFF PASS on every configuration with the same values.csv, figure for figure, and `make test` gave 126 passed.

## 7 Open items

signoff/pending, which CI prints, is empty: every row of the specification is built and met. The thinnest margin is the ring period over mismatch at ff with a 1.98 V source, 0.6% inside the window's lower edge, and at one combination outside the six required crossings (ff, 0 C, passives high) the ring period is 1.394 us, outside the ring's window but inside the decoder's (doc/crossings.md, section 3). The design failures met so far are in doc/failures.md, and the review findings with their tests are in doc/design_review.rst.

## 8 References

- Body Dust: Ultra-Low Power OOK Modulation Circuit for Wireless Data Transmission in Drinkable sub-100 um-sized Biochips, section III (modulator and piezo model).
- Body Dust: Feasibility study on signal transmission for sub-100 um-size active wireless biosensors, sections 2.2 and 4.3.
