# Piatik

Piatik is an open SKY130 uplink macro for a battery-less ingestible biosensing tag. A sensor current of 1 to 5 nA is converted to a pulse rate of 7 kHz/nA, and every conversion event sends an on-off-keyed backscatter packet (a header 1 and three address bits) into the tag's piezo transducer. The count is kept while the tag's own transmitter switches on the same supply. Every analog block is hand-written SPICE on the kit's devices, and the packetizer is SystemVerilog mapped to sky130_fd_sc_hd and simulated as the cells' transistors.

The macro has two modes beside the specification's behaviour. A 4-bit trim on vint brings a part calibrated once at 27 C and 1.8 V to within half a code step of 7.0 kHz/nA, at most 1.86% (datasheet, section 14.1), and a pin frame selects a self-clocked FM0 frame that a reader decodes from one packet. At the reset code 1000 and with frame low, every row of the specification is judged as before.

The datasheet is doc/datasheet.md, with the electrical characteristics at every corner, the main curves, the modes, the real-number model and the packetizer's timing.

## 1 Design

The sensor current charges the MIM capacitors on vint. A continuous-time comparator fires when vint crosses the 0.6 V threshold vref, and the level-sensitive one-shot holds the integrator discharged while the comparator is high and for 299 to 505 ns after it falls (the reset extension over the corners, from the model bench of the run in section 6.2). That reset pulse is the conversion event. It also starts a packet: the packetizer enables the gated current-starved ring, whose 1 MHz clock shifts out {1, A2, A1, A0} to the NMOS switch across the piezo, and the ring stops after the fourth bit.

```
                 +---------------------------- core ---------------------------+
 isense ---+-----|-> vint -+-> comparator --trig--> one-shot --+--> rst        |
           |     |         |      ^  vref            ^  rst_n  |               |
           |     |   integrator   |                  |         |               |
           |     |   (MIM, reset) +--- vbp -- bias --+-- vbn   |               |
           |     |   trim array <-- trim[3:0]                  |               |
           |     +----------------------------|------|---------|---------------+
           |                                  |      |         +--> event (armed after release)
           |                                  |      v         v
           |                                  |    ring <-- packetizer <-- addr[2:0], frame, tx_en, rst_n
           |                                  |      |  clk      | data
           |                                  |      +---------->|
           |                                  |                  v
           |                                  |              modulator (driver, switch, Rm) --> piezo
```

The integrating capacitance is a fixed MIM plus a binary array of 15 unit MIMs, each switched at its bottom plate, so the trim code sets the gain at about 2.6% a step, falling as the code rises. The trim search (piatik/trim.py) finds each part's code at 27 C and 1.8 V, and the gain then holds within 0.2% from 0 to 70 C, because the comparator's input pair stays saturated over the whole ramp (doc/failures.md, section 8). With frame high the packetizer sends the same four bits in FM0 baseband with a closing dummy 1, one ring period a half symbol, so that every packet carries its own clock (datasheet, section 14).

The event pin carries the comparator's trips only. The one-shot also holds rst high through the power-on hold and for one extension after rst_n rises, so a flip-flop clocked by the fall of rst, and cleared by rst_n, arms the gate that drives event.

The burst follows a reset straight away, while the capacitor integrates charge that the supply cannot move. The ring draws its starving current only while it clocks a packet, and its own bias nodes are held through each stop rather than recharged from the core's bias lines (doc/failures.md, circuits items 28 to 30). The tag's rail is the 1 nF storage capacitor behind 10 kohm, so a packet's charge is recovered long before the next comparator decision.

## 2 Ports

The macro subcircuit is `piatik` in circuits/piatik.spice, with the ports below in this order.

| Port | Direction | Function |
|---|---|---|
| isense | in | sensor current, 1 to 5 nA, onto vint, with 10 fF of sensor capacitance, which every figure includes |
| vref | in | comparator threshold, 0.6 V |
| addr2, addr1, addr0 | in | address A2 A1 A0 |
| tx_en | in | high enables packets; sampled at each event |
| frame | in | low selects the specification's frame, high FM0; sampled with addr at each packet's first ring edge |
| trim3, trim2, trim1, trim0 | in | gain trim code, static; 1000 is the reset code, at which the untrimmed figures are given, and the gain falls as the code rises |
| rst_n | in | low resets the packetizer, holds the integrator discharged and sets the ring's held bias nodes from vbn |
| piezo | inout | modulator node to the transducer |
| event | out | one pulse per conversion; none during the power-on hold or at its release |
| vdda | power | converter core (integrator, trim array, comparator, one-shot, bias), tied to vddd at the storage capacitor |
| vddd | power | packet path (ring, packetizer, modulator driver, event logic) |
| vss | ground | common to both |

## 3 Blocks

Each block is one subcircuit in circuits/, with the reasons for its sizes beside the devices. Sizes come from the gm/ID tables of piatik/gmid.py and the starved-stage delay table of piatik/delay.py (`make tables`, written to build/tables).

| Block | File | Contents |
|---|---|---|
| integrator | integrator.spice | 6.06 x 6.06 um MIM (77 fF at tt), one reset NMOS of 0.29 um2, and a half-length dummy on the complement of rst that cancels its charge injection |
| trim | trim.spice | 15 unit MIMs of 1.75 um (7.3 fF at tt) in weights of 1, 2, 4 and 8 and one fixed unit, each with its own W 0.42, L 4 um switch from its bottom plate to vss; a step is 2.1 to 3.2% of the gain at tt |
| comparator | comparator.spice | regular-Vt PMOS pair 40/0.6 um in weak inversion, saturated over the whole ramp, a 14 fF MIM on its input, hysteresis in stage 1, common-source stage 2, output inverter |
| oneshot | oneshot.spice | level-sensitive reset, extension timed by Iref into a 27 fF MIM, and an lvt gate on vbn that damps the step at each packet's enable |
| bias | bias.spice | beta multiplier, about 100 nA a branch, with a start-up that turns off; 830 kohm of high poly in eight segments; the vbn diode is nine unit devices and the vbp diode four, for matching |
| ring | ring.spice, layout/ring.py | three starved stages with lvt PMOS gate capacitors, NAND gating held through the clock's high phase, Schmitt trigger and clock driver; the starving sink is cut while stopped and its bias nodes are held, so a stopped ring draws leakage only; drawn (section 3.1) |
| modulator | modulator.spice, layout/modulator.py | two-inverter driver, 7 um NMOS switch drawn as two fingers strapped on metal, Rm of 3552 ohm high poly; drawn (section 3.1) |
| packetizer | rtl/packetizer.sv | toggle handshake between event and ring clock, packet register for the specification's frame and FM0 (datasheet section 14.2); 10 flip-flops and 37 gates |
| core | core.spice, layout/core.py | integrator, trim array, comparator, one-shot and bias, drawn (section 3.1) |
| model | model/ | real-number SystemVerilog model of the converter, ring and event logic around the packetizer RTL |

### 3.1 Layout

The converter core, the ring and the modulator are drawn by layout/core.py, layout/ring.py and layout/modulator.py with gdstk, on the shapes of layout/devices.py, and every device size is read from circuits/, so `make layout` follows any change of size. In the core the comparator's input pair is an interdigitated ABBA ABBA array with a dummy at each end, the rising-trip mirror is ABBA with dummies, the bias unit devices are interdigitated with dummies, and the eight resistor segments lie side by side with a dummy segment at each end. rst runs over the blocks, away from vint, and the integrator is turned so that vint's column to the comparator is short. The trim array lies between the bias and the integrator, turned as the integrator is, so that its vint column meets the integrator's. Its units are two rows of eight cells, each a MIM over its own switch, with the 8s on a checkerboard and the 4s and 2s in mirrored pairs about the array's centre, and the fixed unit in the sixteenth place. In the ring the stage current sources and the starving diode form one array with a dummy at each end, the sink's unit copies share one diffusion, and the three stage capacitors share one diffusion with a dummy at each end in their own well. The ring's bias tracks lie next to vss, away from clk and the enable nets. The modulator's switch is two fingers whose source and drain are strapped on metal with three contact columns a strip, and Rm is one high-poly body with three contacts in each head. Every row has its well or substrate taps.

`make layout` also writes the core's extracted netlist less the MIM plate coupling that Magic counts beside the kit's own model (piatik/extraction.py, doc/failures.md section 5), and every configuration simulates that netlist through signoff's `extracted` key.

Each drawn block has a configuration of its own, in which it passes Magic's and KLayout's DRC and netgen's LVS, and a planted layout fault that LVS must catch. The table below gives each block's size from the run of section 6.2. The core grew from 193.0 x 35.4 um with the trim array and the comparator's wider input pair.

| Block | Configuration | Size (um) | Area (um2) | Rows on the extracted block | Planted fault |
|---|---|---|---|---|---|
| core | signoff/core.toml | 243.4 x 39.1 | 9,524 | core_gain_3na, rst_vint_coupling, core_gain_mismatch, trim_steps_rising, trim_step_max, trim_end_linearity, trim_end_supply_shift | tests/faults/core_via_off_track.patch |
| ring | signoff/ring.toml | 101.7 x 26.4 | 2,686 | ring_clock_drawn (stretch), ring_period_drawn | tests/faults/ring_mirror_diode.patch |
| modulator | signoff/modulator.toml | 31.7 x 9.2 | 290 | switch_ron_drawn, rm_drawn | tests/faults/modulator_gate_via.patch |

In signoff/ring.toml the bias that the ring bench instantiates is drawn alone by layout/core.py and listed with its layout, so that the ring's rows are measured on extracted netlists only. The modulator is extracted with wire resistance (`parasitics = "rc"`), because the switch carries the carrier. The pictures below are drawn from the GDS by layout/plot.py (`make layout-plot`).

![Converter core layout](doc/core_layout.png)

![Ring layout](doc/ring_layout.png)

![Modulator layout](doc/modulator_layout.png)

### 3.2 Model and packetizer flow

The real-number model in model/ runs in Icarus. Its parameters come from block runs at the same corner, made by the `model` bench (piatik/model.py with the decks in benches/model/): the capacitance from the admittance at vint of the extracted core, the comparator's trip and delays from ramps at the 1 and 5 nA slopes, the start level, the one-shot's timing, the leakage and the ring. Its gain at 3 nA is compared with a separate transistor run of the extracted core. The trim code adds a step of capacitance a code, read from the capacitance deck at codes 0 and 15, and the model's gain at codes 4 and 12 is compared with the trim search's period deck at the same codes (datasheet section 12.1). `make model-linearity` sweeps the model from 1 to 5 nA in 0.05 nA steps at each corner's parameters (doc/model_linearity.csv and .png, datasheet section 7).

The packetizer's testbench (tb/packetizer_tb.sv, `make logic`) drives the RTL and the mapped netlist from the model, and flow/run.sh takes the packetizer through the kit's stock OpenROAD flow for sky130hd at slow and fast corners (datasheet section 13). The flow's own `make lvs` fails as installed, so the packetizer's layout has no LVS.

## 4 Results

The table below gives each row with its figure at the three corners (tt: 1.8 V, 27 C; ss: 1.62 V, 0 C, resistors and capacitors high; ff: 1.98 V, 70 C, low). Every figure of the macro comes from the run `signoff run signoff/piatik.toml` that .ci/run made on a clean clone of commit 4e72516 on 2026-12-25 (section 6.2). In that run the converter core, the ring and the modulator are the netlists extracted from their layouts, the modulator with wire resistance, and the packetizer cells and event logic are schematic, except in the `frames` bench, which runs the packetizer's mapped cells as event-driven primitives (section 6.1.3). The specification's rows are judged at the reset code 1000 with frame low. The rows marked core, ring or modulator come from those blocks' own configurations in the same CI run, except core_gain_3na, which was read from the core configuration's records of the run of .ci/run on a clean clone of commit fe90451 on 2026-12-26. That run's core, ring, modulator and crossings configurations ended in SIGNOFF PASS, and it gave every macro row of this table the same figure.

| Row | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Gain f/I at 3 nA (gain_3na) | 5.25 to 8.75 | 7.022 | 6.194 | 7.953 | kHz/nA |
| Gain over 8 mismatch samples at tt (gain_3na_mismatch) | 5.25 to 8.75 | 6.925 to 7.071 |  |  | kHz/nA |
| Deviation from the best-fit line, 1 to 5 nA (linearity) | at most 2 | 0.4608 | 0.5047 | 0.4232 | % of span |
| Frequency shift across a 1.62 to 1.98 V source (supply_shift) | at most 1 | 0.0898 | 0.1989 | 0.1086 | % |
| Period, packets enabled against disabled (packet_isolation) | at most 1 | 0.01429 | 0.01656 | 0.00409 | % |
| Packets of addresses 1 to 5 decoded, at 1 and 5 nA (packets_decoded) | at least 5 | 5 | 5 | 5 |  |
| Modulation depth at 1 and 5 nA (modulation_depth) | at least 10 | 78 to 78.01 | 76.36 to 76.37 | 78.49 to 78.5 | % |
| Switch on-resistance (switch_ron) | at most 180 |  | 151.2 |  | ohm |
| Average supply power at 3 nA (power) | at most 5 | 1.159 |  |  | uW |
| Events with a correctly decoded packet (function_tt, function) | at least 4 | 4 | 4 | 4 |  |
| Bias start-up after a supply step, schematic bias (bias_startup) | at most 20 | 0 | 0 | 0 | us |
| Model gain at 3 nA against the transistors (model_agreement) | at most 3 | 1.144 | 1 | 1.511 | % |
| Packetizer bench failures and unknown outputs after reset (logic_bench, logic_reset) | 0 | 0, 0 | | | |
| Packetizer routing violations (flow_violations) | 0 | 0 | | | |
| Packetizer setup slack, slow and fast Liberty (flow_setup_slow, flow_setup_fast) | at least 0 | 147.83, 149.32 | | | ns |
| Packetizer hold slack, slow and fast Liberty (flow_hold_slow, flow_hold_fast) | at least 0 | 0.222, 0.123 | | | ns |
| Ring clock (ring_clock, stretch) | 0.8 to 1.2 | 0.9751 | 0.8705 | 1.163 | MHz |
| Shift under 50 mV, 1 MHz ripple (ripple_shift, stretch) | at most 0.5 | 0.1234 | 0.09947 | 0.1102 | % |
| Core alone, gain at 3 nA (core_gain_3na, core) | 5.25 to 8.75 | 7.044 | 6.217 | 7.965 | kHz/nA |
| Drawn ring alone, clock (ring_clock_drawn, stretch, ring) | 0.8 to 1.2 | 0.975 | 0.870 | 1.163 | MHz |
| Drawn switch on-resistance, wiring included (switch_ron_drawn, modulator) | at most 180 |  | 151.2 |  | ohm |

The project's own rows, the modes' rows among them, are given in the next table, from the same runs. The trim rows come from the trim search on the extracted core, calibrated once at 27 C and 1.8 V (datasheet, section 14.1).

| Row | Limit | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Packets over the 8 mismatch samples at tt (function_mismatch) | at least 4 | 4 in every sample |  |  |
| Ring period, second packet, at 1.62 and 1.98 V (ring_period_supply) | 0.75 to 1.35 | 1.02 to 1.029 | 1.145 to 1.149 | 0.8595 to 0.8729 | us |
| Ring period over 8 mismatch samples at 1.62 and 1.98 V (ring_period_mismatch) | 0.75 to 1.35 | 0.9579 to 1.139 | 1.069 to 1.283 | 0.8148 to 0.9559 | us |
| Ring period over the same samples, 5% inside the window (ring_period_margin) | 0.7875 to 1.2825 | 0.9579 to 1.139 | 1.069 to 1.283 | 0.8148 to 0.9559 | us |
| Highest clk level after each stop over the same samples (ring_clock_after_stop) | at most 0.25 | 0.002424 to 0.003052 | 0.00266 to 0.003212 | 0.002217 to 0.002836 | of the rail |
| First period after a 150 us stop over periods 2 to 4 (ring_first_period) | 0.95 to 1.05 | 0.9826 to 0.9886 | 0.9848 to 0.9912 | 0.9787 to 0.9864 |  |
| Enable to first clock edge, 8 samples at tt (ring_first_edge) | at least 0.301 | 0.411 to 0.4893 |  |  | us |
| Enable to first clock edge, nominal (ring_first_edge_nominal) | at least 0.301 | 0.4335 to 0.4365 | 0.4781 to 0.4824 | 0.3791 to 0.3825 | us |
| Enable to the ring's stop (ring_stop) | at most 7 | 5.1 to 5.158 | 5.728 to 5.763 | 4.305 to 4.375 | us |
| Ring current while stopped (ring_stopped_current) | at most 50 | 0.2411 to 0.4619 | 0.04694 to 0.08607 | 14.86 to 26.51 | nA |
| Bits right in two packets at 1.62 and 1.98 V (packet_path_supply) | at least 10 | 10 | 10 | 10 |  |
| Frequency shift across the source, injection cancelled (supply_shift_tight) | at most 0.2 | 0.0898 | 0.1989 | 0.1086 | % |
| Steady period shift over the 8 samples at tt (packet_isolation_tight) | at most 0.05 | 0.01106 to 0.01632 |  |  | % |
| Steady period shift, nominal (packet_isolation_tight_nominal) | at most 0.05 | 0.01299 | 0.01489 | 0.00764 | % |
| Supply power at 3 nA from the supply pin bench (power_gated) | at most 1.3 | 1.159 |  |  | uW |
| Event pulses from t = 0 less the comparator's trips after release (event_conversions_only) | 0 | 0 | 0 | 0 |  |
| Bias start-up inside the extracted core (core_bias_startup) | at most 20 | 2.4 | 14.33 | 0 | us |
| First event after release, in periods; worst of 1 and 5 nA, release at 2 and 60 us (powerup_first_event) | at most 2 | 0.7786 to 1.227 | 0.8213 to 1.455 | 0.7234 to 1.063 | periods |
| First period over the next, same cases (powerup_period) | 0.99 to 1.01 | 0.9988 to 1 | 0.9994 to 1 | 0.9974 to 1 |  |
| Current drawn from vint at 0.55 V, reset off (reset_leakage) | at most 30 | 1.736 | 1.657 | 3.686 | pA |
| Model gain at 3 nA (model_gain) | 5.25 to 8.75 | 7.125 | 6.279 | 7.845 | kHz/nA |
| Capacitance from rst to vint, extracted (rst_vint_coupling, core) | at most 1 | 0.335 | 0.322 | 0.360 | fF |
| Drawn ring period (ring_period_drawn, ring) | 0.75 to 1.35 | 1.026 | 1.149 | 0.8596 | us |
| Drawn Rm, heads and wiring included (rm_drawn, modulator) | 3481 to 3623 | 3573 |  |  | ohm |
| Trimmed gain at 27 C and 1.8 V against 7.0 kHz/nA (trim_error) | -1.5 to 1.5 | 0.6289 | 0.7346 | 0.2323 | % |
| The same over 30 mismatch samples at tt (trim_error_mismatch) | -1.5 to 1.5 | -1.08 to 1.138 |  |  | % |
| Trimmed gain under the corner's own temperature and source (trim_error_own) | -2 to 2 | 0.6289 | 0.5147 | 0.2897 | % |
| The same over the 30 samples (trim_error_own_mismatch) | -2 to 2 | -1.08 to 1.138 |  |  | % |
| Largest trimmed error at 0 and 70 C, 1.8 V (trim_error_temperature) | at most 2 | 0.5641 | 0.6559 | 0.2369 | % |
| The same over the 30 samples (trim_error_temperature_mismatch) | at most 2 | 0.0889 to 1.2 |  |  | % |
| reset_leakage plus the off trim units up a 1 nA ramp (array_leakage) | at most 30 | 3.134 | 2.205 | 12.48 | pA |
| Model at trim codes 0100 and 1100 against the trim search's deck (model_agreement_trim) | at most 3 | 1.169 |  |  | % |
| Gain of the macro at trim code 1001, FM0 run at 3 nA (gain_trimmed) | 5.25 to 8.75 | 6.85 |  |  | kHz/nA |
| Average supply power at 3 nA with FM0 packets (power_fm0) | at most 5 | 1.647 |  |  | uW |
| Steady period shift with FM0 packets at 3 and 5 nA (packet_isolation_fm0) | at most 0.05 | 0.00912 to 0.01173 |  |  | % |
| Events with a decoded FM0 packet at 3 and 5 nA (function_fm0) | at least 4 | 4 |  |  |  |
| FM0 packets of the 8 addresses each read alone, frames bench (frames_fm0) | at least 8 | 8 |  |  |  |
| The same over 8 mismatch samples at tt (frames_fm0_mismatch) | at least 8 | 8 |  |  |  |
| Specification frames of the 8 addresses read alone (frames_specification, stretch) | 8 | 5 |  |  |  |
| Untrimmed core gain over 30 mismatch samples at each corner (core_gain_mismatch) | 5.25 to 8.75 | 7.003 to 7.082 | 6.178 to 6.252 | 7.925 to 8.007 | kHz/nA |
| Trim steps at which the gain does not fall (trim_steps_rising) | 0 | 0 | 0 | 0 |  |
| Largest fall of the gain from one code to the next (trim_step_max) | at most 4 | 3.228 | 3.651 | 2.751 | % |
| Linearity of the core alone at codes 0000 and 1111 (trim_end_linearity) | at most 2 | 0.4071 to 0.5548 | 0.439 to 0.6225 | 0.3794 to 0.4968 | % of span |
| Supply shift of the core alone at codes 0000 and 1111 (trim_end_supply_shift) | at most 1 | 0.08217 to 0.1221 | 0.1019 to 0.1504 | 0.09477 to 0.1393 | % |

ring_period_margin misses its 1.2825 us by one sample at ss and 1.62 V (1.2827 us) and stands in signoff/pending. A bias start-up time of 0 means that Iref settles within 5% before the rail reaches 90% of its final value. The logic rows come from Icarus and the flow rows from OpenSTA on the routed packetizer, not from a corner. The model's figures come from its own parameters at each corner, and its dense linearity sweep is in the datasheet, section 7. The supply pin currents at 3 nA are in the datasheet, section 5: vdda 0.398 uA and vddd 0.247 uA of the macro's 0.644 uA. After the sign-off, .ci/run compares the macro's gain at trim code 1001 with the trim search's figure for that code on the core alone: 6.850 against 6.868 kHz/nA, 0.26% low, against 2%. The blocks at the crossings of the specification's ranges are in doc/crossings.md. The planted faults of the macro configuration were caught in the same run: the bias without its start-up failed bias_startup, the reversed address bits failed logic_bench, and the capacitor of the wrong size failed model_gain. The layout fault of each drawn block was caught by LVS in its own configuration.

## 5 Use

Two commands do all of the set-up on a fresh machine of this kind (with ngspice, Yosys, Icarus Verilog, the SKY130 kit under PDK_ROOT and the `signoff` command installed). The first builds the packetizer and the core's layout and runs the whole macro at typical, printing its figures; the second runs the tests.

```
make typical
make test
```

`make signoff` runs the whole sign-off, `make layout` draws the core, the ring and the modulator, `make crossings` runs the blocks at the crossings of the specification's ranges (doc/crossings.md), `make crossings-decode` decodes packets at those crossings, `make tables` writes the sizing tables, and `make convergence` compares tolerance sets with a tight reference in `packet_path` (doc/failures.md, section 4.2). `make logic` runs the packetizer's testbench and `make flow` the OpenROAD flow. After a sign-off run, `make plots`, `make model-linearity` and `make characteristics` redraw the datasheet's curves, the model's dense linearity sweep and its characteristics table from that run's records (SPEC names the run's spec folder, build/signoff/piatik/spec by default). The Python code needs numpy, pytest, gdstk and matplotlib, which the Makefile installs into build/venv; `make layout-plot` also needs KLayout's Python module.

## 6 Sign-off and CI

The project needs the sign-off command `signoff`, which judges the project's benches against the locked limits in signoff/piatik.limits.toml, signoff/core.limits.toml, signoff/ring.limits.toml and signoff/modulator.limits.toml. Only a last line of SIGNOFF PASS is signed off. While any row or part stands in signoff/pending the verdict is SIGNOFF OPEN.

CI (.ci/run) installs what it uses, builds everything from source, runs `signoff run` on each configuration in signoff/ (core, crossings, modulator, piatik and ring), prints signoff/pending and calls `make test`.

### 6.1 Run time of the macro benches

The carrier runs only around each event, from about 2.5 us of ramp ahead of the threshold to about 11 us after the event (7.5 us in `packets`, which has no transmit-off window), and each record ends at the event its figures need. Every macro deck counts the conversions by pausing the transient at the edges of event (`stop when` and `resume` in its control block) and switches tx_en or the address between analyses. An XSPICE instance anywhere in a deck makes ngspice control every step at a truncation tolerance (trtol) of one instead of seven, whatever the options say, and the bench counters of earlier versions doubled the points of every packet that way (Piatik design failures, section 4.1). The macro decks solve with KLU, which halves the matrix time, and run no .noise, which KLU breaks. The ring bench keeps Sparse 1.3, on which one crossing run made no headway with KLU (Piatik design failures, measurement item 27). The tolerances are those of section 6.3.

The table below gives each macro deck at tt on the extracted core, ring and modulator, run one at a time on an otherwise idle 8-core machine (`signoff sim signoff/piatik.toml BENCH --corner tt --samples 0 -j 1`, commit 9e848f4, 2026-12-25), as the post of each deck prints them from ngspice's `rusage all`. Every macro deck prints these four figures in every run, CI's included. The last column is the CPU of the same deck with its XSPICE counter and without KLU at commit 713a0b8, measured beside three to seven other runs.

| Deck | Accepted points | Rejected points | Newton iterations | CPU (s) | CPU at commit 713a0b8 (s) |
|---|---|---|---|---|---|
| convert | 30,139 | 13,316 | 136,529 | 134.5 | 366 |
| linearity (five currents) | 28,878 | 12,346 | 133,803 | 163.5 | 379 |
| supply (three sources) | 17,214 | 7,427 | 79,924 | 91.9 | 208 |
| packets, 1 nA | 28,445 | 12,139 | 130,650 | 143.9 | 346 |
| packets, 5 nA | 26,385 | 11,749 | 124,503 | 150.8 | 354 |
| ripple (two runs) | 12,414 | 5,419 | 57,252 | 70.0 | 163 |
| power | 14,603 | 6,445 | 68,600 | 92.0 | 122 |
| packet_path, 1.62 V | 9,470 | 3,881 | 42,977 | 37.1 | 45 to 60 |
| packet_path, 1.98 V | 9,460 | 4,034 | 43,127 | 36.2 | 45 to 60 |

Every run is within the plan's 5 CPU-minutes. Without KLU, `convert` took 30,126 points and 190.5 s and `linearity` 204.3 s alone on the same commit.

Each change was checked on the same netlists at tt, ss and ff against the settings before it. The counters were checked with `signoff sim signoff/piatik.toml convert linearity supply ripple packets` at every corner and on the 8 `convert` samples, in both versions on commit 061680a's circuits. KLU was checked with the same command and `packet_path` and `power` on commit 9e848f4's circuits, with and without it, at every corner and without samples. The largest changes are given below.

| Figure | Without the counters, largest change | With KLU, largest change |
|---|---|---|
| Gain at 3 nA, every corner and sample | 0.0016% (ff) | 0.0001% |
| Period shift, all periods and steady | 0.0012 points (ff) | 0.00004 points |
| Linearity frequencies, 1 to 5 nA | 0.007%, and 0.061% at 2 nA and ss | 0.0003%, and 0.058% at 2 nA and ss |
| Linearity deviation | 0.0073 points (ss) | 0.0076 points (ss) |
| Supply frequencies and shift | 0.0067%, 0.0008 points | 0.0003%, 0.0003 points |
| Ripple frequencies and shift | 0.0064%, 0.0025 points | 0.0001%, 0.00004 points |
| Packets decoded, events with a packet, event excess | unchanged in every run | unchanged in every run |
| Modulation depth | 0.11 to 0.13 points lower | 0.003 points |

Every figure stayed within the 0.01% and the 0.005 and 0.01 points allowed but one, the 2 nA point of `linearity` at ss, which moved by 0.061% and then 0.058%. That period was rerun alone at reltol 1e-5 and chgtol 1e-17. On commit 061680a's circuits it was 73.6604 us without the counter and 73.6607 us with it, against 73.7023 us with the counter at reltol 1e-4 and 73.6573 us without. On this commit's circuits it is 73.6776 us at 1e-5, against 73.7180 us with Sparse 1.3 at 1e-4 and 73.6752 us with KLU. Both changes therefore moved that point toward the tighter run, from 0.06% to within 0.005% of it, and the settings before them carried an integration error there that no other point shows. The modulation depth fell by 0.11 to 0.13 points without the counters, against its limit of 10% on depths of 76 to 79%.

#### 6.1.1 Where a packet's points go

ngspice names no node that limits a step, so a packet was split by substitution: the ring alone, the packetizer on a recorded clock, and the modulator on a recorded data, each with its idle baseline (Piatik design failures, section 4.1). Of the 8,441 points that two packets add in `packet_path` at tt and 1.98 V, the ring takes 4,999, the packetizer 3,624 and the modulator 444, which sum 7.4% above the whole because the ring's and the flip-flops' edges coincide. Every step is cut by truncation error and none by Newton. Each node that switches at its own instant around a clock edge costs a few tens of points whatever its slew, so the bursts follow the number of such nodes: the ring's sense stage, Schmitt trigger and clock driver, then the seven flip-flops and the gates behind them.

#### 6.1.2 Budget of a CI run

A packet of five clock periods is the unit of cost. With the packetizer of the specification's frame (7 flip-flops and 23 gates, 331 transistors) a tx-on period of `convert` took about 5,450 points and a packet with its carrier about 17 s of CPU alone at tt with KLU. The FM0 mode brings the packetizer to 10 flip-flops and 37 gates, 517 transistors, and ngspice evaluates every device at every point, so a point of any deck that holds the packetizer costs about 60% more: `packet_path` at tt and 1.8 V took 9,506 points and 71.2 s against 9,374 points and 42.3 s with the old netlist (the two side by side on the working tree of 2026-12-25). The table below gives each bench of the CI run of commit 4e72516 (section 6.2) with its runs and CPU, as ngspice's own analysis time in each run's log, with eight runs sharing the machine.

| Configuration | Bench | Runs | CPU a run (s) | CPU in all (s) |
|---|---|---|---|---|
| piatik | convert | 13 | 258 | 3,356 |
| piatik | packets | 6 | 262 | 1,573 |
| piatik | ring | 57 | 25 | 1,411 |
| piatik | linearity | 3 | 312 | 936 |
| piatik | frames | 10 | 73 | 726 |
| piatik | supply | 3 | 182 | 546 |
| core | core | 96 | 6 | 530 |
| crossings | packet_path | 8 | 59 | 471 |
| piatik | trim | 33 | 14 | 447 |
| piatik | packet_path | 6 | 70 | 419 |
| piatik | ripple | 3 | 115 | 346 |
| crossings | frames | 4 | 76 | 304 |
| crossings | ring | 8 | 24 | 189 |
| crossings | trim | 8 | 23 | 182 |
| piatik | model | 3 | 60 | 179 |
| piatik | power | 1 | 106 | 106 |
| core | trim_ends | 6 | 17 | 102 |
| piatik | powerup | 12 | 8 | 94 |
| ring | ring | 3 | 25 | 74 |
| crossings | comparator | 8 | 6 | 52 |
| crossings | core | 8 | 4 | 36 |
| crossings | oneshot | 8 | 4 | 33 |
| piatik | leakage | 3 | 10 | 31 |
| piatik | core_startup | 3 | 2 | 5 |
| core | coupling | 3 | 0 | 1 |
| crossings | startup | 8 | 0 | 1 |
| In all | | 324 | | 12,150 |

The analyses sum to 12,150 s of the run's 12,940 s of user and system time, and the rest is the layout, DRC, LVS, extraction, synthesis, Icarus, Python and the simulators' start-up. The trim search's CPU counts its analyses only.

Each new bench was timed in one run at tt before its rows were written, as the table below gives. The runs were made with `signoff sim ... --samples 0 -j 1` on the working trees of 2026-12-25, one or two at a time on a machine that other runs shared, so they are upper bounds on a run alone.

| Bench | What a run does | CPU of a run (s) |
|---|---|---|
| trim | trim search, 4 to 7 core periods | 20.6 |
| core, table = 1 | one period at each of 16 codes | 23.7 |
| core, reset code | four conversions | 8.1 |
| trim_ends | five currents and two sources at one code | 11.2 |
| leakage | DC hold and the ramp at 1 nA | 6.0 |
| model | every block run, the model and three transistor comparisons | 58.5 |
| frames, FM0, 8 packets | event-driven packetizer | 75.5 |
| frames, specification frame, 8 packets | event-driven packetizer | 36.7 |
| convert, FM0 at 3 nA | four FM0 packets and one transmit-off period | 388 |

The budget was cut as follows, each cut checked before it was kept.

| Cut | Saving in a CI run |
|---|---|
| `convert` ends one transmit-off period after the packets in place of four (Piatik design failures, section 4, attempt 9; the off periods agreed within 0.00026%) | about 16% of each run's points, 4,900 points at tt |
| signoff/crossings.toml at the macro's tolerances (run time item 13) | `packet_path` at the crossings from 29,000 to 33,000 points a run to 8,800 to 10,100 |
| The `frames` bench with the packetizer's mapped cells as event-driven primitives (section 6.1.3) | an FM0 packet from about 60 s to about 9 s, the bench's rows from about 65 CPU-minutes to about 18 |
| The FM0 rows share the convert run at trim code 1001 | one `convert` run, about 400 s |
| The core bench ends at its fourth conversion, the trim search at its third rise | about 20% of each core run |

The whole of .ci/run still takes more than the 180 CPU-minutes planned (section 6.2), because of the packetizer's 56% more transistors in every macro deck, and the FM0 `convert` runs take about 400 s each against the 5 CPU-minutes aimed for. Both stand in signoff/pending.

#### 6.1.3 Packet bench

The `frames` bench (benches/frames.sp) drives the ring, the packetizer, the modulator and the piezo with its carrier from a start pulse, without the converter, and reads every packet from its own carrier window alone. The parameter frame selects the code, and first and packets the addresses sent in turn. Its first version sent addresses 0 to 7 in FM0 and then in the specification frame in one run. That run at tt (`signoff sim signoff/piatik.toml frames --corner tt --samples 0 -j 1`, working tree of branch wt-fm0 on 2026-12-25, alone but on a machine shared with other work) decoded 8 FM0 packets and 5 specification frames, and took 113,456 points, 50,506 rejected points, 542,877 Newton iterations and 738 s of CPU. An FM0 packet took 9,300 to 9,640 points and a specification frame 4,560 to 4,700, with the carrier running for 181 of the 229 us. A copy of one FM0 packet without the carrier's current took 9,594 points against 9,785, so the clock edges and not the carrier set the cost. The runs below, of two packets each with the transistor packetizer, were made in the same way.

| Run | Points | Rejected | Newton iterations | CPU (s) | Decoded |
|---|---|---|---|---|---|
| FM0, addresses 6 and 7 (`--at first=6 --at packets=2`) | 19,040 | 8,477 | 91,121 | 138.1 | 2 of 2 |
| specification frame, addresses 3 and 4 (`--at frame=0 --at first=3 --at packets=2`) | 9,464 | 4,129 | 44,630 | 62.3 | 1 of 2 |

The two were run side by side. The FM0 packetizer also costs CPU at every point of the decks that hold it. On copies of the `packet_path` deck at tt and 1.62 V run side by side, the present netlist took 9,620 points and 56.5 s and the netlist of 7 flip-flops and 23 gates 9,474 points and 37.7 s, with the matrix load at 40.1 s against 26.6 s.

The bench simulates the packetizer as its mapped cells in ngspice's XSPICE digital primitives (build/packetizer/packetizer_events.spice, written by piatik/events.py from the Yosys netlist and the kit's tt Liberty), with the ring, the modulator and the piezo at transistor level. Each input is read at half the rail and carries its pins' Liberty capacitance (16.1 fF on clk for its nine clock pins), each combinational cell is a lookup table built from its Liberty function, each flip-flop is a D flip-flop cleared by rst_n, and data and ring_en leave as ramps of their cells' Liberty transitions into 8 fF. The delays are the tt Liberty's at a 0.1 ns input transition into each net's fanout: 0.36 to 0.44 ns from clk to a flip-flop's output and 0.06 to 0.31 ns a gate, one value a gate, the mean of its rise and fall (Piatik design failures, logic item 10). The packetizer's transistors still run in every macro deck and its logic in its own testbench. The XSPICE instances hold the whole run at trtol 1, so a run takes about 20% more points than with the transistors, but a point costs about an eighth as much CPU. The bench solves with Sparse 1.3 (measurement item 34). The runs below are `signoff sim` at one job with `--samples 0` at tt, on the working tree of branch wt-events on 2026-12-25, two runs side by side on a machine shared with other work. The transistor run is a copy of the same deck with the transistor packetizer and KLU.

| Run | Packetizer | Points | Rejected | CPU (s) | Decoded |
|---|---|---|---|---|---|
| FM0, addresses 4 to 7, tt | transistors | 38,055 | 16,979 | 245.4 | 4 of 4 |
| FM0, addresses 0 to 3, tt | events | 46,504 | 16,592 | 38.8 | 4 of 4 |
| FM0, addresses 4 to 7, tt | events | 45,916 | 16,423 | 37.3 | 4 of 4 |
| specification frame, addresses 0 to 3, tt | events | 24,033 | 8,399 | 19.1 | 4 of 4 |
| specification frame, addresses 4 to 7, tt | events | 23,432 | 8,261 | 18.6 | 1 of 4 (address 5) |
| FM0, addresses 0 to 3, ss_passives_low | events | 48,625 | 16,418 | 34.4 | 4 of 4 |
| FM0, addresses 4 to 7, ss_passives_low | events | 48,096 | 16,240 | 34.4 | 4 of 4 |
| FM0, addresses 0 to 3, ff_passives_high | events | 46,012 | 16,863 | 33.5 | 4 of 4 |
| FM0, addresses 4 to 7, ff_passives_high | events | 45,380 | 16,754 | 33.4 | 4 of 4 |
| FM0, addresses 0 to 7, tt | events | 92,085 | 32,883 | 75.5 | 8 of 8 |
| FM0, addresses 0 to 7, ff_0c_passives_high | events | 95,304 | 36,175 | 71.5 | 8 of 8 |
| specification frame, addresses 0 to 7, tt | events | 47,160 | 16,596 | 36.7 | 5 of 8 |

The crossing runs use signoff/crossings.toml. In the FM0 run of addresses 4 to 7 at tt, with clk added to the record of each deck, the 26 data edges and 8 ring_en edges of the two netlists keep their count and sense. They lie within 3.6 ns of each other, because the ring's rises drift apart by up to 3.7 ns over a packet, and within 0.11 ns (data) and 0.13 ns (ring_en) measured from their own clock rise, the events netlist being the later. Each row on the bench is therefore one run of the eight addresses a corner, at tt, over 8 mismatch samples at tt, and at the four crossings of signoff/crossings.toml, 1,030 CPU-s in all in the CI run of section 6.2.


### 6.2 CI run

The run of .ci/run on a clean clone of commit 4e72516, with an empty HOME, took 1996 s of wall time on 8 cores on 2026-12-25, under `/usr/bin/time`, which gave 12,808 s of user time and 132 s of system time, 215.7 CPU-minutes in all, against 115.1 at commit 5ceb04f and the 180 planned. signoff/core.toml, signoff/crossings.toml, signoff/modulator.toml and signoff/ring.toml each ended in SIGNOFF PASS, and signoff/piatik.toml in SIGNOFF OPEN with ring_period_margin as its only failing row, which stands in signoff/pending. The macro's gain at trim code 1001 lay 0.26% below the trim search's, `make test` gave 269 passed, and .ci/run exited 0. The benches' CPU in that run is in section 6.1.2.

Two earlier runs of this stage failed. At commit 1b6038c (202.7 CPU-minutes, 1999 s) the ring bench measured no period at ss_70c_1v62 and the model bench stopped on its ring run at tt, and at commit d81b23f (193.3 CPU-minutes, 1841 s) mismatch sample 8 of the ring bench at ff and 1.62 V did the same. In each the ring's operating point had settled at its unstable equilibrium (Piatik design failures, measurement item 35). The planted capacitor fault also stopped the model bench at ss in the second run, because the leakage ramp on the larger capacitor did not reach the trip in its record, which is now long enough.

### 6.3 Tolerances

`make convergence` runs `packet_path` at tt, ss, ff and ff with passives high at both source limits with each option set, and with a reference set at reltol 1e-6 and chgtol 1e-18 (Piatik design failures, section 4.2, and doc/convergence.csv). Five of the eight cases were run for every set (ff and ff with passives high at both limits, and tt at 1.62 V), and the reference's 540 s a run left ss and tt at 1.98 V out. Every set with chgtol 1e-16 or less, from reltol 1e-5 to 3e-4, kept every clk, data, ring_en and flip-flop edge in count and sense, and the logic followed its own clock edge within 1.42 ps at reltol 1e-4. The smallest latch node holds 3.17 fC, so chgtol 1e-16 is 0.03 of it. chgtol 1e-15 lost edges at 1.98 V, chgtol 1e-14 everywhere, and reltol 1e-3 at four of the five cases. No set but the reference keeps every edge within 50 ps of it, because the ring's period carries an integration error, 0.0785% a period at ff and 1.98 V at reltol 1e-4 (0.0233% at trtol 1, 0.0095% at reltol 1e-5), which adds up to 2.8 ns by the tenth clock edge. That rule stands unmet in signoff/pending. Every configuration therefore keeps the set that it had, Gear with reltol 1e-4, abstol 1e-15 and chgtol 1e-16, and crossings.toml reltol 1e-5 and chgtol 1e-17, both in the table. The frame register's set-up and hold, at the reference, are 335 to 460 ns and 0.25 to 0.59 ns against the kit's 0.4 to 0.6 ns and 0.04 to 0.15 ns, so the frame marker lost at reltol 1e-4 in an earlier version (Piatik design failures, logic item 1b) was a step across the hold window, not a race.

### 6.4 Ring with its clock pins

The ring bench loads clk with flip-flop clock pins as the packetizer does, and 8 fF of wiring. The packetizer of the specification's frame had six (five frame bits and the acknowledge flip-flop), and with the FM0 mode it has nine (the data line, four bits, the symbol, the code, the half-symbol phase and the acknowledge). The bench's operating point sets every node of the stopped ring, because with nine pins two runs settled at the ring's unstable equilibrium and never clocked (Piatik design failures, measurement item 35). The figures below are from the six-pin bench, `signoff sim signoff/piatik.toml ring` on commit 5ceb04f, 2026-12-25, each run taking about 6,300 points and 18 to 23 s of CPU beside seven other runs. The nine-pin bench's periods and clock levels after each stop are in section 4. The stop margin is the time by which run falls before stage 1 would pass half the rail in a running period, so a negative margin means that stage 1 had passed half the rail before the ring stopped. Stage 2 flips only when stage 1 nears an NMOS threshold, so the lowest level of stage 1 after the stop and clk's level are the figures that show a clean stop.

| Figure | tt 1.62 V | tt 1.98 V | ss 1.62 V | ss 1.98 V | ff 1.62 V | ff 1.98 V |
|---|---|---|---|---|---|---|
| Period (us) | 1.029 | 1.020 | 1.149 | 1.145 | 0.873 | 0.860 |
| First period over periods 2 to 4 | 0.988 | 0.982 | 0.991 | 0.985 | 0.986 | 0.979 |
| Enable to first edge (us) | 0.433 | 0.436 | 0.478 | 0.482 | 0.379 | 0.382 |
| Enable to stop (us) | 5.16 | 5.10 | 5.76 | 5.73 | 4.38 | 4.30 |
| Current while stopped (nA) | 0.24 | 0.46 | 0.05 | 0.09 | 14.9 | 26.5 |
| Stop margin (ns) | 12.3 | 6.5 | 7.1 | 10.1 | 12.6 | 0.6 |
| Lowest stage 1 after the stop (of the rail) | 0.614 | 0.544 | 0.565 | 0.578 | 0.614 | 0.501 |
| Highest clk after a stop (of the rail) | 0.0031 | 0.0026 | 0.0033 | 0.0028 | 0.0029 | 0.0024 |

Over the 8 mismatch samples at ff and 1.98 V the period is 0.815 to 0.937 us, the stop margin -8.4 to 6.9 ns with stage 1 at 0.44 to 0.54 of the rail, and clk at most 0.0025 of the rail after a stop. In four samples stage 1 passed half the rail before run fell, and clk still stayed low. Over all 48 samples clk stays under 0.0034 of the rail (row ring_clock_after_stop).

## 7 Open items

signoff/pending, which CI prints, lists what is not met, each with its best figure. One mismatch sample of the ring at ss and 1.62 V lies 4.99% inside the window's upper edge against the 5% aimed for (1.2827 us). No tolerance set but the reference of section 6.3 keeps every clock edge within 50 ps of it, because the ring's period carries an integration error of up to 0.08%, while the logic's edges and states match. The off trim units' bottom plates float, so the macro's gain at the reset code follows the power-up history by a few tenths of a percent (7.022 kHz/nA in `convert`, which discharges vint from 1.5 V at power-up, against 7.044 for the core alone). The whole of .ci/run takes more than its 180 CPU-minutes, and the FM0 `convert` runs more than 5 CPU-minutes each, because of the FM0 packetizer's transistors (section 6.1.2). Every row of the specification is met at every corner, and every mode's row is met. The design failures met so far are in doc/failures.md, and the review findings with their tests are in doc/design_review.rst.

## 8 References

- Body Dust: Ultra-Low Power OOK Modulation Circuit for Wireless Data Transmission in Drinkable sub-100 um-sized Biochips, section III (modulator and piezo model).
- Body Dust: Feasibility study on signal transmission for sub-100 um-size active wireless biosensors, sections 2.2 and 4.3.
