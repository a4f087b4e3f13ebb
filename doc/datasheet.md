# Piatik uplink macro datasheet

## 1 Description

Piatik is the uplink of a battery-less ingestible biosensing tag, built in SKY130. A sensor current of 1 to 5 nA is integrated on a MIM capacitor, and every time the integrator crosses the 0.6 V threshold the converter resets it and issues a conversion event, so the event rate is 7 kHz/nA nominal. Each event starts an on-off-keyed backscatter packet, a header 1 followed by the address bits A2 A1 A0, which an NMOS switch writes into the tag's piezo transducer. The ring oscillator that clocks the packet runs only while a packet is sent, and the count is kept while the transmitter switches on the tag's own supply. Its main figures, from the sign-off run of section 5, are given below.

| Feature | Value |
|---|---|
| Gain at 3 nA, reset code | 7.02 kHz/nA at tt, 6.19 to 7.95 over corners and mismatch |
| Gain at 3 nA, trimmed once at 27 C and 1.8 V | 7.0 kHz/nA within half a code step, at most 1.86% (section 14.1), and within 1.2% at every simulated corner, crossing and sample, at 0 and 70 C too |
| Linearity, 1 to 5 nA | 0.50% of span worst (transistors) |
| Frequency shift across a 1.62 to 1.98 V source | 0.20% worst |
| Supply power at 3 nA | 1.16 uW at tt, 1.65 uW with FM0 packets |
| Packet | header 1 and three address bits at about 1 us a bit, or the same in FM0 with a closing dummy 1, readable from one packet |
| Modulation depth at the piezo | 76% or more |
| Drawn area | core 9,524 um2, ring 2,686 um2, modulator 290 um2 |

## 2 Block diagram

The converter core holds the integrator with its trim array, the comparator, the one-shot and the bias. The core, the ring and the modulator are each drawn and extracted, the event logic is two kit cells, and the packetizer is SystemVerilog mapped to sky130_fd_sc_hd.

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

A conversion proceeds as follows. The comparator trips when vint crosses vref, the one-shot raises rst and discharges the integrator, and rst stays high for about 390 ns after the comparator falls. The rising edge of rst toggles the packetizer's request, which enables the ring. The first ring edge loads the frame {1, A2, A1, A0}, the next edges shift it out on data, and the fifth edge returns the acknowledge, which stops the ring at the end of its clock pulse. With frame high the same bits go out in FM0 (section 14.2), and the eleventh edge stops the ring.

## 3 Ports

The macro is the subcircuit `piatik` in circuits/piatik.spice, with the ports below in this order.

| Port | Direction | Function |
|---|---|---|
| isense | in | sensor current, 1 to 5 nA, onto vint, with 10 fF of sensor capacitance, which every figure includes |
| vref | in | comparator threshold, 0.6 V |
| addr2, addr1, addr0 | in | address A2 A1 A0, sent most significant bit first |
| tx_en | in | high enables packets, sampled at each event |
| frame | in | low selects the specification's frame, high FM0; sampled with addr at each packet's first ring edge |
| trim3, trim2, trim1, trim0 | in | gain trim code, static; 1000 is the reset code, at which the untrimmed figures are given, and the gain falls as the code rises |
| rst_n | in | low resets the packetizer, holds the integrator discharged and sets the ring's held bias nodes from vbn |
| piezo | inout | modulator node to the transducer |
| event | out | one pulse per conversion, none during the power-on hold or at its release |
| vdda | power | converter core (integrator, trim array, comparator, one-shot, bias), tied to vddd at the storage capacitor |
| vddd | power | packet path (ring, packetizer, modulator driver, event logic) |
| vss | ground | common to both |

## 4 Operating conditions

The macro is specified under the conditions below. The corners of every run combine them as follows: tt at 1.8 V and 27 C, ss at 1.62 V and 0 C with resistors and capacitors high, ff at 1.98 V and 70 C with them low.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Source voltage, ahead of the 10 kohm feed onto 1 nF | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Sensor current | 1 | 3 | 5 | nA |
| Capacitance on isense, sensor and wiring, included in every figure | | 10 | | fF |
| Threshold vref | | 0.6 | | V |
| Piezo | | 62.75 pF in parallel with 3552 ohm | | |
| Incident carrier | | 2 MHz, 10 uA | | |

isense is vint, so the gain falls in proportion to the whole capacitance at vint, 228.8 fF at tt with the sensor's 10 fF (section 12). Each further 10 fF on isense lowers the gain at 3 nA by about 4% at tt.

## 5 Electrical characteristics

The table below holds every row of the sign-off with its limit and its figure at each corner, and where a row has several cases (sources, currents, samples) the range over them. The Netlist column says what was simulated: the model, the schematic with the converter core extracted from its layout, the schematic alone, or logic cells. The Netlist column says which blocks were extracted from their layouts. The table was generated by `python3 -m piatik.characteristics signoff/piatik.toml SPEC` from the figures of the run of .ci/run on a clean clone of commit 4e72516 on 2026-12-25. The rows of the drawn blocks alone come from their own configurations in the same run, except core_gain_3na, which is 7.044, 6.217 and 7.965 kHz/nA in the core configuration of the run of .ci/run on a clean clone of commit fe90451 on 2026-12-26. rst_vint_coupling is 0.335, 0.322 and 0.360 fF at tt, ss and ff (signoff/core.toml), ring_clock_drawn is 0.975, 0.870 and 1.163 MHz (signoff/ring.toml), and switch_ron_drawn is 151.2 ohm at ss with Rm 3573 ohm at tt (signoff/modulator.toml).

<!-- characteristics: generated, do not edit by hand -->
| Row | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|
| gain_3na | 5.25 to 8.75 | kHz/nA | 7.022 | 6.194 | 7.953 | schematic, core, ring and modulator extracted |
| gain_3na_mismatch | 5.25 to 8.75 | kHz/nA | 6.925 to 7.071 |  |  | schematic, core, ring and modulator extracted |
| linearity | at most 2 | % | 0.4608 | 0.5047 | 0.4232 | schematic, core, ring and modulator extracted |
| supply_shift | at most 1 | % | 0.0898 | 0.1989 | 0.1086 | schematic, core, ring and modulator extracted |
| packet_isolation | at most 1 | % | 0.01429 | 0.01656 | 0.00409 | schematic, core, ring and modulator extracted |
| packets_decoded | at least 5 |  | 5 | 5 | 5 | schematic, core, ring and modulator extracted |
| modulation_depth | at least 10 | % | 78 to 78.01 | 76.36 to 76.37 | 78.49 to 78.5 | schematic, core, ring and modulator extracted |
| switch_ron | at most 180 | ohm |  | 151.2 |  | modulator extracted |
| power | at most 5 | uW | 1.159 |  |  | schematic, core, ring and modulator extracted |
| function_tt | at least 4 |  | 4 |  |  | schematic, core, ring and modulator extracted |
| function | at least 4 |  | 4 | 4 | 4 | schematic, core, ring and modulator extracted |
| bias_startup | at most 20 | us | 0 | 0 | 0 | schematic |
| model_agreement | at most 3 | % | 1.144 | 1 | 1.511 | model |
| logic_bench | at most 0 |  | 0 |  |  | RTL and mapped cells |
| logic_reset | at most 0 |  | 0 |  |  | RTL and mapped cells |
| flow_violations | at most 0 |  | 0 |  |  | routed cells |
| flow_setup_slow | at least 0 | ns | 147.8 |  |  | routed cells |
| flow_hold_slow | at least 0 | ns | 0.2223 |  |  | routed cells |
| flow_setup_fast | at least 0 | ns | 149.3 |  |  | routed cells |
| flow_hold_fast | at least 0 | ns | 0.1231 |  |  | routed cells |
| ring_clock (stretch) | 0.8 to 1.2 | MHz | 0.9751 | 0.8705 | 1.163 | schematic bias, ring extracted |
| ripple_shift (stretch) | at most 0.5 | % | 0.1234 | 0.09947 | 0.1102 | schematic, core, ring and modulator extracted |
| ring_period_supply | 0.75 to 1.35 | us | 1.02 to 1.029 | 1.145 to 1.149 | 0.8595 to 0.8729 | schematic bias, ring extracted |
| packet_path_supply | at least 10 |  | 10 | 10 | 10 | schematic, ring and modulator extracted |
| function_mismatch | at least 4 |  | 4 |  |  | schematic, core, ring and modulator extracted |
| core_bias_startup | at most 20 | us | 2.4 | 14.33 | 0 | core extracted |
| event_conversions_only | 0 to 0 |  | 0 | 0 | 0 | schematic, core, ring and modulator extracted |
| supply_shift_tight | at most 0.2 | % | 0.0898 | 0.1989 | 0.1086 | schematic, core, ring and modulator extracted |
| model_gain | 5.25 to 8.75 | kHz/nA | 7.125 | 6.279 | 7.845 | model |
| model_agreement_trim | at most 3 | % | 1.169 |  |  | model |
| powerup_first_event | at most 2 | periods | 0.7786 to 1.227 | 0.8213 to 1.455 | 0.7234 to 1.063 | core extracted |
| powerup_period | 0.99 to 1.01 |  | 0.9988 to 1 | 0.9994 to 1 | 0.9974 to 1 | core extracted |
| reset_leakage | at most 30 | pA | 1.736 | 1.657 | 3.686 | core extracted |
| array_leakage | at most 30 | pA | 3.134 | 2.205 | 12.48 | core extracted |
| ring_period_mismatch | 0.75 to 1.35 | us | 0.9579 to 1.139 | 1.069 to 1.283 | 0.8148 to 0.9559 | schematic bias, ring extracted |
| ring_period_margin | 0.7875 to 1.2825 | us | 0.9579 to 1.139 | 1.069 to 1.283 | 0.8148 to 0.9559 | schematic bias, ring extracted |
| ring_clock_after_stop | at most 0.25 |  | 0.002424 to 0.003052 | 0.00266 to 0.003212 | 0.002217 to 0.002836 | schematic bias, ring extracted |
| ring_first_period | 0.95 to 1.05 |  | 0.9826 to 0.9886 | 0.9848 to 0.9912 | 0.9787 to 0.9864 | schematic bias, ring extracted |
| ring_first_edge | at least 0.301 | us | 0.411 to 0.4893 |  |  | schematic bias, ring extracted |
| ring_first_edge_nominal | at least 0.301 | us | 0.4335 to 0.4365 | 0.4781 to 0.4824 | 0.3791 to 0.3825 | schematic bias, ring extracted |
| ring_stop | at most 7 | us | 5.1 to 5.158 | 5.728 to 5.763 | 4.305 to 4.375 | schematic bias, ring extracted |
| ring_stopped_current | at most 50 | nA | 0.2411 to 0.4619 | 0.04694 to 0.08607 | 14.86 to 26.51 | schematic bias, ring extracted |
| power_gated | at most 1.3 | uW | 1.159 |  |  | schematic, core, ring and modulator extracted |
| packet_isolation_tight | at most 0.05 | % | 0.01106 to 0.01632 |  |  | schematic, core, ring and modulator extracted |
| packet_isolation_tight_nominal | at most 0.05 | % | 0.01299 | 0.01489 | 0.00764 | schematic, core, ring and modulator extracted |
| frames_fm0 | at least 8 |  | 8 |  |  | schematic bias, ring and modulator extracted, packetizer as event-driven cells |
| frames_fm0_mismatch | at least 8 |  | 8 |  |  | schematic bias, ring and modulator extracted, packetizer as event-driven cells |
| frames_specification (stretch) | at least 8 |  | 5 |  |  | schematic bias, ring and modulator extracted, packetizer as event-driven cells |
| power_fm0 | at most 5 | uW | 1.647 |  |  | schematic, core, ring and modulator extracted |
| packet_isolation_fm0 | at most 0.05 | % | 0.00912 to 0.01173 |  |  | schematic, core, ring and modulator extracted |
| function_fm0 | at least 4 |  | 4 |  |  | schematic, core, ring and modulator extracted |
| gain_trimmed | 5.25 to 8.75 | kHz/nA | 6.85 |  |  | schematic, core, ring and modulator extracted |
| trim_error | -1.5 to 1.5 | % | 0.6289 | 0.7346 | 0.2323 | core extracted |
| trim_error_mismatch | -1.5 to 1.5 | % | -1.08 to 1.138 |  |  | core extracted |
| trim_error_own | -2 to 2 | % | 0.6289 | 0.5147 | 0.2897 | core extracted |
| trim_error_own_mismatch | -2 to 2 | % | -1.08 to 1.138 |  |  | core extracted |
| trim_error_temperature | at most 2 | % | 0.5641 | 0.6559 | 0.2369 | core extracted |
| trim_error_temperature_mismatch | at most 2 | % | 0.0889 to 1.2 |  |  | core extracted |
<!-- end of characteristics -->

A bias start-up time of 0 means that Iref settled within 5% before the rail reached 90% of its final value. The logic rows come from Icarus and the flow rows from OpenSTA on the routed packetizer, so no corner of the table applies to them, and they are printed under tt. packet_isolation_tight and packet_isolation_tight_nominal read the steady shift over tx-on periods 2 to 4, which a 0.55 pF gate on vbn keeps within 0.05% (doc/failures.md, section 7). ring_period_margin misses by one sample and stands in signoff/pending.

The supply current of each supply pin at 3 nA, averaged over two conversions with a packet each, is given in the table below. It comes from the `power` bench (benches/power.sp) at tt in the run of .ci/run on a clean clone of commit 4e72516, which meters vdda and vddd of the macro apart.

| Pin | Blocks | Mean current (uA) |
|---|---|---|
| vdda | core (bias, comparator, one-shot, integrator and trim array) | 0.398 |
| vddd | ring with its clock driver, packetizer, event logic, modulator driver | 0.247 |
| both | whole macro, from the source | 0.644 |

Of the vddd current, the ring drew 0.217 uA, the packetizer 0.020 uA, the event logic 0.002 uA and the modulator driver 0.002 uA in the same bench when each block had its own meter (CI run of commit 91809d6).

The macro draws 1.154 uW from a 1.8 V source at 3 nA. Before the ring was gated its sink drew 0.457 uA at all times, and the macro 1.063 uA (1.914 uW) in the same bench at commit 6954c45.

## 6 Typical characteristics

The curves below are drawn by piatik/plots.py (`make plots`) from the records of the run of .ci/run on a clean clone of commit 4e72516 on 2026-12-25.

The conversion frequency against the sensor current at each corner, with the best-fit line, is shown below.

![Frequency against sensor current](frequency_current.png)

The frequency at 3 nA against the source voltage is shown below.

![Frequency against source voltage](frequency_supply.png)

The piezo node through one packet of address 5 at tt and 1 nA is shown below, with the carrier amplitude that the decoder reads.

![Piezo envelope of one packet](packet_envelope.png)

The rail and the bias reference current after a source step from zero are shown below.

![Bias start-up](bias_startup.png)

## 7 Linearity

The linearity row is judged on the transistors at five currents, 1 to 5 nA. The real-number model, with its parameters from the block runs of the same corner, is swept from 1 to 5 nA in 0.05 nA steps by `make model-linearity`. The table below gives the largest deviation from the best-fit line in both.

| Corner | Transistors, 5 points (% of span) | Model, 81 points (% of span) | Transistor slope (kHz/nA) | Model slope (kHz/nA) |
|---|---|---|---|---|
| tt | 0.461 | 0.601 | 6.848 | 6.937 |
| ss | 0.505 | 0.648 | 6.027 | 6.101 |
| ff | 0.423 | 0.539 | 7.774 | 7.664 |

The model's deviation is a smooth bow, highest at 3 nA and lowest at both ends, with no step between the five transistor points. It comes from the comparator's delay and the dead time, which take a larger share of the period at high currents. The sweep's table (doc/model_linearity.csv) and plot are committed with their generator.

![Model linearity](model_linearity.png)

## 8 Mismatch

Fixed-seed mismatch samples are run where matching matters. Over eight samples at tt the gain at 3 nA lies between 6.925 and 7.071 kHz/nA, and every sample sends every packet (function_mismatch). The ring period over eight samples at tt, ss and ff, each at 1.62 and 1.98 V, lies between 0.815 and 1.283 us, inside the 0.75 to 1.35 us window that the decoder accepts. The bias's diodes and the ring's mirrors are sized so that the period's sigma is about 6% at tt (doc/failures.md, section 6). The slowest sample, at ss and 1.62 V, lies 4.98% inside the window's upper edge, against the 5% aimed for, and stands in signoff/pending. The first clock edge comes at least 0.361 us after the enable in every sample.

## 9 Crossings

Each block's shortest bench is also run at eight crossings of the ranges (slow and cold, fast and hot at the low source, passives against transistors, and the two remaining combinations of devices, temperature and passives) by signoff/crossings.toml, which ended in SIGNOFF PASS in the run of section 5. doc/crossings.md gives the figures. The converter core alone gives 6.22 to 7.97 kHz/nA at those crossings, and the drawn ring's period spans 0.756 to 1.342 us over them at both source limits. Packets of every address decoded at ff with a 1.62 V source and at ss with 1.98 V in `make crossings-decode` on commit e19f56a, before the ring was gated and drawn, and that run was not repeated.

## 10 Noise and jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the period jitter is an estimate. The comparator's input-referred noise is taken from `.noise` with the input held 5 mV below the rising trip, integrated from one conversion rate (about 21 kHz) to the bandwidth set by the comparator's delay, and turned into time through the integrator's slope at 3 nA (benches/jitter.sp). The jitter bench carries no row, so CI does not run it. The table below gives the estimate from `signoff sim signoff/piatik.toml jitter --corner tt,ss,ff` at commit 3af62de, which leaves out the reset's kT/C and the sensor's own shot noise. It was not repeated after the bias's diodes were enlarged and the reset's dummy was added.

| Corner | Input noise (uV rms) | Trip jitter (ns rms) | Trip jitter (ppm of the period) |
|---|---|---|---|
| tt | 178.7 | 13.7 | 285 |
| ss | 162.2 | 13.6 | 283 |
| ff | 186.9 | 13.1 | 273 |

With independent trips the period jitter is about 1.4 times the trip jitter, about 400 ppm at tt. The sensor's shot noise over one period at 3 nA amounts to about 1,000 ppm by hand calculation, so it, and not the comparator, sets the count's resolution.

## 11 Layout

The converter core, the ring and the modulator are drawn by layout/core.py, layout/ring.py and layout/modulator.py, which read every device size from circuits/. The core's input pair is an interdigitated ABBA ABBA array with dummies, its mirrors and bias units are interdigitated with dummies, and vint runs on a short track between the integrator and the comparator, away from rst. The ring's stage current sources and starving diode form one array with dummies, its three stage capacitors are alike in shape and surroundings, and its bias tracks lie away from clk and the enable nets. The modulator's switch is two fingers strapped wide on metal, beside Rm in high poly. Each block passes Magic's and KLayout's DRC and netgen's LVS in its own configuration, as given in the table below from the run of section 5, and the core's gain is from the run of commit fe90451 named there.

| Block | Size (um) | Area (um2) | Extracted figure |
|---|---|---|---|
| core | 243.4 x 39.1 | 9,524 | gain at 3 nA 7.044, 6.217 and 7.965 kHz/nA at tt, ss and ff; rst to vint 0.34 fF at tt |
| ring | 101.7 x 26.4 | 2,686 | clock 0.975, 0.870 and 1.163 MHz at tt, ss and ff |
| modulator | 31.7 x 9.2 | 290 | switch on-resistance 151.2 ohm at ss, wiring included; Rm 3573 ohm at tt |

The benches simulate Magic's extraction of the core less the MIM plate coupling that Magic counts beside the kit's own model (doc/failures.md, section 5). vint then carries about 19 fF of wiring, and the drawn ring runs 5 to 7% slower than its schematic because of 16 to 23 fF of wiring on each stage node, which its stage capacitors allow for. Rm at ss and ff is 3982 and 3147 ohm (`signoff sim signoff/modulator.toml switch` on the drawn modulator), the kit's spread of high poly.

![Converter core layout](core_layout.png)

![Ring layout](ring_layout.png)

![Modulator layout](modulator_layout.png)

## 12 Real-number model

The model in model/ is real-number SystemVerilog that Icarus runs. vint integrates the sensor current less the leakage on the capacitance from its start level. The comparator trips at its static trip level after a delay of A + B/slope, fitted through its delays on the 1 and 5 nA ramps. The one-shot raises rst, vint returns to its start level, and rst falls one extension after the comparator. The packetizer RTL and a ring of the measured period and first edge complete it.

Every parameter comes from its own block run at the corner, made by the `model` bench (piatik/model.py, decks in benches/model/), and none from the run that the model is compared with. The capacitance is the small-signal admittance at vint of the extracted core, averaged over the ramp's range. The table below gives the parameters from the run of .ci/run on a clean clone of commit 4e72516 on 2026-12-25.

| Parameter | Run | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Capacitance at vint, sensor's 10 fF included | capacitance.sp, extracted core | 228.8 | 258.7 | 208.7 | fF |
| Trim step, a code | capacitance.sp at codes 0 and 15, 100 kHz | 6.161 | 7.718 | 4.774 | fF |
| Start level | start.sp, extracted core at 5 nA | 3.00 | 2.42 | 4.04 | mV |
| Static trip level | comparator.sp | 596.7 | 596.9 | 596.4 | mV |
| Hysteresis | comparator.sp | 12.5 | 14.8 | 10.3 | mV |
| Comparator delay at the 1 nA slope | comparator.sp | 1417 | 1634 | 1219 | ns |
| Comparator delay at the 5 nA slope | comparator.sp | 886 | 1045 | 750 | ns |
| Comparator fall delay | comparator.sp | 124.5 | 144.9 | 101.8 | ns |
| One-shot delay | oneshot.sp | 0.49 | 0.99 | 0.27 | ns |
| Reset extension | oneshot.sp | 389.6 | 504.6 | 299.1 | ns |
| Leakage from vint at 0.55 V | leakage.sp, extracted core | 1.74 | 1.66 | 3.69 | pA |
| Ring period, second packet | ring.sp, extracted ring | 1.026 | 1.157 | 0.853 | us |
| Ring enable to first edge, second packet | ring.sp, extracted ring | 0.438 | 0.481 | 0.380 | us |

The model's gain at 3 nA is compared with a separate transistor run of the extracted core (benches/core.sp), as shown in the table below.

| Corner | Model (kHz/nA) | Transistors (kHz/nA) | Difference (%) |
|---|---|---|---|
| tt | 7.125 | 7.044 | 1.14 |
| ss | 6.279 | 6.217 | 1.00 |
| ff | 7.845 | 7.965 | 1.51 |

A capacitor of the wrong size in circuits/integrator.spice (tests/faults/integrating_capacitor.patch) redraws the layout and raises the capacitance at vint to 384 to 427 fF. In the same run's faults check it moved the model's gain to 3.84 to 4.29 kHz/nA, out of its 5.25 to 8.75 kHz/nA row, while the model still agreed with the faulty core within 0.57%.

### 12.1 Gain trim

The model takes the 4-bit trim code on its trim input, and its integrating capacitance is the capacitance at the reset code 1000 plus (code - 8) times the trim step. The step is (C15 - C0)/15, where C0 and C15 are the capacitance deck's readings at codes 0 and 15, averaged over the same ramp as the reset code's. They are read at 100 kHz, because at 1 kHz an off unit's switch shunts its bottom plate in the operating point at ff (doc/failures.md, section 3). The model's gain at 3 nA at codes 4 and 12 is compared with the trim search's own period deck (benches/trim/period.sp) at the same code, as shown in the table below. The row model_agreement_trim holds the larger error to 3% at tt, where the trim is calibrated. The figures come from the same run.

| Corner | Trim step (fF) | Code 4, model (kHz/nA) | Code 4, transistors (kHz/nA) | Code 12, model (kHz/nA) | Code 12, transistors (kHz/nA) | Larger error (%) |
|---|---|---|---|---|---|---|
| tt | 6.161 | 7.959 | 7.867 | 6.449 | 6.385 | 1.17 |
| ss | 7.718 | 7.102 | 7.036 | 5.627 | 5.575 | 0.93 |
| ff | 4.774 | 8.614 | 8.766 | 7.202 | 7.309 | 1.74 |

At each corner the error at both codes is close to the error at the reset code in the same run (1.14%, 1.00% and 1.51%), so the linear step adds little of its own.

## 13 Packetizer

The packetizer is a toggle handshake between the event and the ring clock. request toggles on the rising edge of rst when tx_en is high and no packet is under way, and ring_en is request XOR acknowledge. The packet register and acknowledge run on the ring clock. The packetizer maps to 10 flip-flops and 37 gates. Its self-checking testbench (tb/packetizer_tb.sv, `make logic`) drives the RTL and the mapped netlist from the model at the ends of its ranges (ring period 0.75 and 1.35 us, sensor current 1 and 5 nA), and checks every event's packet or silence in both codes while tx_en, frame and rst_n change before, during and after packets, and every output after reset for unknown values. The expected FM0 levels are written out from the code's rules in the testbench, apart from the RTL.

The packetizer goes through the kit's stock OpenROAD flow for sky130hd by flow/run.sh, with slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate. The ring clock is timed at 0.75 us, the shortest period it may have. The two crossings of the handshake are bounded by `set_max_delay` in flow/packetizer.sdc: a new request must reach the packet register and ring_en within 300 ns, less than the ring's 0.36 us at the least from enable to its first edge, and the acknowledge must settle within 8.05 us, the shortest event spacing (22.9 us) less the longest packet, an FM0 packet of 11 periods at 1.35 us. The table below gives the results of the `flow` bench in the run of .ci/run on a clean clone of commit 4e72516 on 2026-12-25.

| Figure | Slow | Fast |
|---|---|---|
| Routing violations | 0 | |
| Worst setup slack (ns) | 147.83 | 149.32 |
| Worst hold slack (ns) | 0.222 | 0.123 |

The flow's own `make lvs` fails as installed, so the packetizer's layout has no LVS, and none stands in for it.

## 14 Modes

At the reset code 1000 and with frame low the macro behaves as the specification describes, and every row of section 5 is judged so. The figures of this section come from the run of .ci/run on a clean clone of commit 4e72516 on 2026-12-25 (signoff/core.toml, signoff/crossings.toml and signoff/piatik.toml), on the core and ring extracted from their layouts.

### 14.1 Gain trim

The integrating capacitance on vint is a fixed 6.06 um MIM and a binary array of 15 unit MIMs of 1.75 um in weights of 8, 4, 2 and 1, each unit with its own switch from its bottom plate to vss. An off unit leaves its bottom plate floating, so it adds only its plate's parasitic in series with the unit. The gain falls as the code rises. The table below gives the gain of the extracted core alone at 3 nA at each code, one period a code from a reset (`core` bench with `table = 1`).

| Code | tt (kHz/nA) | ss (kHz/nA) | ff (kHz/nA) |
|---|---|---|---|
| 0000 | 8.922 | 8.118 | 9.762 |
| 0001 | 8.638 | 7.821 | 9.499 |
| 0010 | 8.359 | 7.537 | 9.237 |
| 0011 | 8.112 | 7.283 | 9.004 |
| 0100 | 7.860 | 7.033 | 8.765 |
| 0101 | 7.642 | 6.811 | 8.554 |
| 0110 | 7.429 | 6.597 | 8.347 |
| 0111 | 7.234 | 6.402 | 8.155 |
| 1000 | 7.029 | 6.210 | 7.954 |
| 1001 | 6.855 | 6.038 | 7.781 |
| 1010 | 6.688 | 5.874 | 7.615 |
| 1011 | 6.531 | 5.720 | 7.457 |
| 1100 | 6.379 | 5.573 | 7.307 |
| 1101 | 6.236 | 5.434 | 7.160 |
| 1110 | 6.098 | 5.301 | 7.020 |
| 1111 | 5.968 | 5.176 | 6.885 |

Every step falls, by 2.14 to 3.23% at tt, 2.37 to 3.65% at ss and 1.92 to 2.75% at ff. From the reset code the array reaches 27% above and 15% below at tt, 31% and 17% at ss, and 23% and 13% at ff, against an untrimmed spread of 6.18 to 8.01 kHz/nA over 30 mismatch samples at each corner and 6.22 to 7.97 kHz/nA at the eight crossings. At both end codes the core alone deviates from its best-fit line by at most 0.62% of span over 1 to 5 nA and shifts by at most 0.15% across the 1.62 to 1.98 V source, against the specification's 2% and 1%.

A part is trimmed once. The trim search (piatik/trim.py, `trim` bench) keeps each corner's process, passives and mismatch, simulates the reset code at 27 C and a 1.8 V source, predicts the code from that gain, and tries the neighbours until two tried codes lie on either side of 7.0 kHz/nA. It keeps the nearest and then judges that code under the corner's own temperature and source, and at 0 and 70 C with a 1.8 V source. Process and mismatch can place 7.0 kHz/nA anywhere between the gains of those two codes, so one calibration leaves a part within half that step of 7.0 kHz/nA. The largest step in the table above, 3.65% of the higher gain at ss from 0000 to 0001, is 3.72% of the mean of the two gains, so the bound is 1.86%, beyond the 1.5% to which row trim_error holds the simulated parts. The table below gives the results at the corners and crossings.

| Corner | Untrimmed (kHz/nA) | Code | Error at 27 C, 1.8 V (%) | Own conditions (%) | 0 C (%) | 70 C (%) | Drift, 0 to 70 C (%) |
|---|---|---|---|---|---|---|---|
| tt | 7.044 | 1000 | +0.63 | +0.63 | +0.51 | +0.56 | -0.051 |
| ss | 6.230 | 0100 | +0.73 | +0.51 | +0.61 | +0.66 | -0.046 |
| ff | 7.972 | 1110 | +0.23 | +0.29 | +0.11 | +0.24 | -0.122 |
| ss_0c_1v98 | 6.230 | 0100 | +0.73 | +0.65 | +0.61 | +0.66 | -0.046 |
| ss_70c_1v62 | 6.230 | 0100 | +0.73 | +0.63 | +0.61 | +0.66 | -0.046 |
| ff_70c_1v62 | 7.972 | 1110 | +0.23 | +0.19 | +0.11 | +0.24 | -0.122 |
| ff_0c_1v98 | 7.972 | 1110 | +0.23 | +0.18 | +0.11 | +0.24 | -0.122 |
| ss_passives_low | 7.963 | 1110 | +0.25 | +0.02 | +0.14 | +0.28 | -0.146 |
| ff_passives_high | 6.234 | 0100 | +0.90 | +0.71 | +0.78 | +0.68 | +0.098 |
| ff_0c_passives_high | 6.234 | 0100 | +0.90 | +0.82 | +0.78 | +0.68 | +0.098 |
| ss_70c_passives_low | 7.963 | 1110 | +0.25 | +0.23 | +0.14 | +0.28 | -0.146 |

Over the 30 mismatch samples at tt the search chose code 1000 in 29 samples and 1001 in one, and the error at the calibration point lies between -1.08 and +1.14%, at 0 C between -1.13 and +1.08% and at 70 C between -1.20 and +1.02%. The drift from 0 to 70 C at the trimmed code is at most 0.15% at any corner, crossing or sample, because the comparator's input pair stays saturated over the whole ramp (Piatik design failures, section 8). The simulated parts' errors at 0 and 70 C therefore stay within the 2% held over temperature.

The off units' switches leak while their plates follow vint up each ramp. The leakage bench ramps vint at 1 nA with every unit off and weighs the off switch's current by the plate's swing over vint's. Together with the reset switch it draws 3.13 pA at tt, 2.21 pA at ss and 12.5 pA at ff, against 30 pA (row array_leakage).

### 14.2 Frame codes

The pin frame selects the code of a packet, and is sampled with addr at the packet's first ring edge, so a change during a packet takes effect at the next one. With frame low the packetizer sends the specification's frame, the header 1 and A2, A1, A0, one ring period each, with the switch closed for a 1. With frame high it sends the same four bits in FM0 baseband (bi-phase space), as in the tag-to-interrogator link of the EPC radio-frequency identity protocol, Class-1 Generation-2, and closes with that protocol's dummy 1. Each symbol lasts two ring periods, one half symbol each. The level changes at every symbol boundary and once more in the middle of a 0, and a high level closes the switch. The line leaves idle (data low, switch open) with the change that opens the header, and clk rise 11 returns it to idle and ends the packet, which lasts about 11 ring periods against 5.

The table below gives data in each half symbol, after clk rises 1 to 10, for every address, and the level changes from idle back to idle. Addresses 0, 3, 5 and 6 leave the line high after A0, so their dummy lies at the idle level and the return to idle is the change that closes A0. Addresses 1, 2, 4 and 7 leave it low, so the dummy is sent high and the line returns to idle at its end. Every boundary of the four bits is therefore marked by a change, and the count of changes is even for every address.

| Address | Header | A2 | A1 | A0 | Dummy | Changes |
|---|---|---|---|---|---|---|
| 0 | 11 | 01 | 01 | 01 | 00 | 8 |
| 1 | 11 | 01 | 01 | 00 | 11 | 8 |
| 2 | 11 | 01 | 00 | 10 | 11 | 8 |
| 3 | 11 | 01 | 00 | 11 | 00 | 6 |
| 4 | 11 | 00 | 10 | 10 | 11 | 8 |
| 5 | 11 | 00 | 10 | 11 | 00 | 6 |
| 6 | 11 | 00 | 11 | 01 | 00 | 6 |
| 7 | 11 | 00 | 11 | 00 | 11 | 6 |

A reader that sees one packet knows the ring's period only to within 0.75 to 1.35 us. In the specification's frame the packets of addresses 4, 6 and 7 (1100, 1110 and 1111) hold no run of a single bit, so their bit period cannot be found from the packet alone, and only 5 of the 8 addresses can be read that way. In FM0 every interval between changes is one or two half symbols. The reader in piatik/envelope.py fits the half symbol of each packet to its own changes within 0.72 to 1.40 us, a window under 2 to 1, so that a frame of whole symbols (address 7) cannot be read at twice its period, and then checks a change at every boundary, the header 1, the dummy 1 and idle after it.

The FM0 packet of address 5 at tt from the `frames` bench is shown below, with the data line that drives the switch.

![FM0 packet](fm0_packet.png)

The `frames` bench reads each packet from its own carrier window alone, with the ring, the modulator and the piezo at transistor level and the packetizer's mapped cells as event-driven primitives. In FM0 it read all 8 addresses at tt, at ss_passives_low, ff_passives_high, ff_0c_passives_high and ss_70c_passives_low, where the ring's period lies nearest the ends of its window (0.756 to 1.312 us), and over 8 mismatch samples at tt. In the specification's frame it read 5 of the 8 at tt (addresses 0, 1, 2, 3 and 5), which is the limit of that frame for a reader that sees one tag.
