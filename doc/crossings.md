# Piatik blocks at the crossings of the specification's ranges

## 1 Conditions

The corners of signoff/piatik.toml move process, temperature, source and passives together. The ss corner runs cold at 1.62 V with resistors and capacitors high, and ff runs hot at 1.98 V with them low. Each block's shortest bench is also run at eight crossings of those ranges, where the factors that a block may be tuned to cancel move apart. The last two complete every combination of device corner, temperature and passives. The crossings are listed in the following table, with the source ahead of the 10 kohm feed.

| Crossing         | Devices | Temperature | Source | Resistors and capacitors |
|------------------|---------|-------------|--------|--------------------------|
| ss_0c_1v98       | ss      | 0 C         | 1.98 V | high                     |
| ss_70c_1v62      | ss      | 70 C        | 1.62 V | high                     |
| ff_70c_1v62      | ff      | 70 C        | 1.62 V | low                      |
| ff_0c_1v98       | ff      | 0 C         | 1.98 V | low                      |
| ss_passives_low  | ss      | 0 C         | 1.62 V | low                      |
| ff_passives_high | ff      | 70 C        | 1.98 V | high                     |
| ff_0c_passives_high | ff   | 0 C         | 1.98 V | high                     |
| ss_70c_passives_low | ss   | 70 C        | 1.62 V | low                      |

The benches and their rows are in signoff/crossings.toml, which holds these eight corners only, and `make crossings` runs it. The converter core and the ring are simulated as extracted from their layouts, and every other block from its schematic. The configuration runs at the macro's tolerances, reltol 1e-4 and chgtol 1e-16. It ran at reltol 1e-5 and chgtol 1e-17 while an earlier version lost the frame marker in packet_path at ff_passives_high at the macro's settings. The present packet path sends every bit at every crossing at both sets (Piatik design failures, section 4, run time item 13).

## 2 Results

The figures at each crossing are given in the following table. They come from `signoff run signoff/crossings.toml` in the run of .ci/run on a clean clone of commit 4e72516, 2026-12-25, which ended in SIGNOFF PASS. The `frames` bench runs only at the four crossings where the ring's period lies nearest the ends of its window, and the `trim` bench calibrates each crossing's process and passives at 27 C and 1.8 V and judges that code under the crossing's own conditions. The one-shot's extension is 3.5 to 5.9 ns shorter than at commit 91809d6, and the core's gain up to 0.09% lower, since vbn carries its 0.55 pF gate.

| Bench       | Figure                       | Limit        | ss_0c_1v98 | ss_70c_1v62 | ff_70c_1v62 | ff_0c_1v98 | ss_passives_low | ff_passives_high | ff_0c_passives_high | ss_70c_passives_low |
|-------------|------------------------------|--------------|-----------:|------------:|------------:|-----------:|----------------:|-----------------:|--------------------:|--------------------:|
| startup     | bias start-up (us)           | at most 20   | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator  | delay at the 1 nA slope (us) | at most 1    | 0.841 | 0.701 | 0.387 | 0.504 | 0.520 | 0.697 | 0.882 | 0.349 |
| oneshot     | reset extension (ns)         | 200 to 600   | 440.0 | 379.1 | 294.0 | 339.5 | 306.2 | 445.8 | 439.2 | 294.7 |
| oneshot     | second extension (ns)        | 200 to 600   | 437.5 | 376.4 | 291.6 | 337.3 | 304.1 | 442.8 | 436.7 | 292.3 |
| ring        | period (us)                  | 0.75 to 1.35 | 1.145 | 1.034 | 0.873 | 0.968 | 0.840 | 1.157 | 1.312 | 0.756 |
| switch      | on-resistance (ohm)          | at most 180  | 101.4 | 146.7 | 127.1 | 81.3 | 120.8 | 115.1 | 81.3 | 146.7 |
| core        | gain at 3 nA, reset code (kHz/nA) | 5.25 to 8.75 | 6.224 | 6.229 | 7.956 | 7.971 | 7.945 | 6.228 | 6.228 | 7.953 |
| packet_path | bits sent right              | at least 10  | 10 | 10 | 10 | 10 | 10 | 10 | 10 | 10 |
| frames      | FM0 addresses read alone     | at least 8   | not run | not run | not run | not run | 8 | 8 | 8 | 8 |
| trim        | trimmed code                 |              | 0100 | 0100 | 1110 | 1110 | 1110 | 0100 | 0100 | 1110 |
| trim        | error at 27 C, 1.8 V (%)     | -1.5 to 1.5  | +0.73 | +0.73 | +0.23 | +0.23 | +0.25 | +0.90 | +0.90 | +0.25 |
| trim        | error, own conditions (%)    | -2 to 2      | +0.65 | +0.63 | +0.19 | +0.18 | +0.02 | +0.71 | +0.82 | +0.23 |
| trim        | largest error at 0 and 70 C (%) | at most 2    | 0.66 | 0.66 | 0.24 | 0.24 | 0.28 | 0.78 | 0.78 | 0.28 |

A start-up time of 0 means that Iref had settled before the rail reached 90% of its final value. The core gain is that of the core alone, with no packets, so it is not the gain_3na row of the macro. Each figure is taken at the crossing's own source.

## 3 Ring period

The ring period is the figure that needed most work at the crossings. Iref is set by a poly resistor, so the starving current follows the resistor corner, and with MIM stage capacitors the period followed the product of the two passive corners. The stage capacitors are therefore lvt PMOS gates, which follow the devices and stay inverted over the stage ramp at a 1.62 V source.

Over all eight combinations of device corner, temperature and passives the period spans about 1.78 to 1, set by the resistor corner (about 1.35 to 1) and the temperature ratio of Iref (up to 1.11 to 1), against the window's 1.8 to 1. The sink's geometry was tried four times on the schematic ring (doc/failures.md, section 6), and the drawn ring, which runs 5 to 7% slower than its schematic, was then centred by its stage capacitors. The two ends of the span, at both source limits, are given in the following table, from `signoff sim signoff/crossings.toml ring --corner ff_0c_passives_high,ss_70c_passives_low --at vdd=1.62,1.98` on the sources of commit 91809d6, with the ring extracted.

| Devices | Temperature | Passives | Period at 1.62 V | Period at 1.98 V |
|---------|-------------|----------|------------------|------------------|
| ff      | 0 C         | high     | 1.342 us         | 1.312 us         |
| ss      | 70 C        | low      | 0.756 us         | 0.762 us         |

Both lie inside the window, by 0.6% at the slow end and 0.7% at the fast end, so the combinations leave no room for a ring that spreads any further.

## 4 Envelope decoding

The design review found that a ring whose period follows the supply would leave the decoder's window at ff with a 1.62 V source and at ss with a 1.98 V source, where no bench decoded the envelope. The packets bench, which runs the whole macro with the 2 MHz carrier and decodes addresses 1 to 5 from the piezo envelope, was run at both points with the converter core extracted. Its results are given in the following table.

| Point            | Sense current | Addresses decoded | Depth  | CPU time |
|------------------|---------------|-------------------|--------|----------|
| ff, 70 C, 1.62 V | 1 nA          | 1 2 3 4 5         | 78.94% | 252 s    |
| ff, 70 C, 1.62 V | 5 nA          | 1 2 3 4 5         | 78.94% | 242 s    |
| ss, 0 C, 1.98 V  | 1 nA          | 1 2 3 4 5         | 83.15% | 300 s    |
| ss, 0 C, 1.98 V  | 5 nA          | 1 2 3 4 5         | 83.15% | 295 s    |

The figures come from `make crossings-decode` on commit e19f56a, 2026-12-25, two runs at a time. The four runs would add some 18 CPU-minutes to CI, so they are kept as a make target rather than as rows of signoff/crossings.toml.
