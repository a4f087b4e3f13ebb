# Piatik blocks at the crossings of the specification's ranges

## 1 Conditions

The corners of signoff/piatik.toml move process, temperature, source and passives together. The ss corner runs cold at 1.62 V with resistors and capacitors high, and ff runs hot at 1.98 V with them low. Each block's shortest bench is also run at six crossings of those ranges, where the factors that a block may be tuned to cancel move apart. The crossings are listed in the following table, with the source ahead of the 10 kohm feed.

| Crossing         | Devices | Temperature | Source | Resistors and capacitors |
|------------------|---------|-------------|--------|--------------------------|
| ss_0c_1v98       | ss      | 0 C         | 1.98 V | high                     |
| ss_70c_1v62      | ss      | 70 C        | 1.62 V | high                     |
| ff_70c_1v62      | ff      | 70 C        | 1.62 V | low                      |
| ff_0c_1v98       | ff      | 0 C         | 1.98 V | low                      |
| ss_passives_low  | ss      | 0 C         | 1.62 V | low                      |
| ff_passives_high | ff      | 70 C        | 1.98 V | high                     |

The benches and their rows are in signoff/crossings.toml, which holds these six corners only, and `make crossings` runs it. The converter core is simulated as extracted from its layout, and every other block from its schematic. The configuration runs at reltol 1e-5 and chgtol 1e-17, tighter than the macro's 1e-4 and 1e-16, because at those settings the mapped flip-flops lost the frame marker in packet_path at ff_passives_high with a 1.98 V source, and the same run at the tighter settings sends every bit.

## 2 Results

The figures at each crossing are given in the following table. They come from `signoff run signoff/crossings.toml` in the run of .ci/run on a clean clone of commit e19f56a, 2026-12-25, which ended in SIGNOFF PASS.

| Bench       | Figure                       | Limit        | ss_0c_1v98 | ss_70c_1v62 | ff_70c_1v62 | ff_0c_1v98 | ss_passives_low | ff_passives_high |
|-------------|------------------------------|--------------|-----------:|------------:|------------:|-----------:|----------------:|-----------------:|
| startup     | bias start-up (us)           | at most 20   | 0          | 0           | 0           | 0          | 0               | 0                |
| comparator  | delay at the 1 nA slope (us) | at most 1    | 0.799      | 0.725       | 0.450       | 0.538      | 0.582           | 0.668            |
| oneshot     | reset extension (ns)         | 200 to 600   | 443.5      | 383.8       | 299.9       | 344.2      | 311.0           | 450.4            |
| oneshot     | second extension (ns)        | 200 to 600   | 442.9      | 383.1       | 299.1       | 343.6      | 310.4           | 449.6            |
| ring        | period (us)                  | 0.75 to 1.35 | 1.086      | 1.009       | 0.972       | 1.036      | 0.795           | 1.222            |
| switch      | on-resistance (ohm)          | at most 180  | 101.4      | 146.7       | 127.1       | 81.3       | 120.8           | 115.1            |
| core        | gain at 3 nA (kHz/nA)        | 5.25 to 8.75 | 6.730      | 6.420       | 6.844       | 7.461      | 8.319           | 5.757            |
| packet_path | bits sent right              | at least 10  | 10         | 10          | 10          | 10         | 10              | 10               |

A start-up time of 0 means that Iref had settled before the rail reached 90% of its final value. The core gain is that of the core alone, with no packets, so it is not the gain_3na row of the macro.

## 3 Ring period

The ring period is the only figure that needed a change at the crossings. Iref is set by a poly resistor, so the starving current follows the resistor corner, and with MIM stage capacitors the period followed the product of the two passive corners. The wide, long sink also cancelled a process spread that, at the standard corners, includes the resistor corner. With ss devices and low passives the period was 0.739 us, and with ff devices and high passives it was 1.417 us, against the 0.75 to 1.35 us window.

The stage capacitors are now lvt PMOS gates of 200 fF, which follow the devices and not the capacitor corner, and the sink is W 5.8 um by L 4 um. The lvt device stays inverted over the stage ramp at a 1.62 V source; a regular PMOS gate capacitor moved the period by 16% across the source.

Of the two combinations of device corner, temperature and passives that are not among the six crossings, one falls outside the ring window, though within the decoder's 0.7 to 1.45 us window. The following table gives both, from the ring bench run with these two corners added to the crossings (`signoff sim`, 2026-12-25).

| Devices | Temperature | Passives | Period at 1.62 V | Period at 1.98 V |
|---------|-------------|----------|------------------|------------------|
| ff      | 0 C         | high     | 1.394 us         | 1.352 us         |
| ss      | 70 C        | low      | 0.772 us         | 0.785 us         |

Across all eight combinations the period spans 1.81 to 1, slightly more than the window's 1.8 to 1, so no centring of this ring holds every one of them.

## 4 Envelope decoding

The design review found that a ring whose period follows the supply would leave the decoder's window at ff with a 1.62 V source and at ss with a 1.98 V source, where no bench decoded the envelope. The packets bench, which runs the whole macro with the 2 MHz carrier and decodes addresses 1 to 5 from the piezo envelope, was run at both points with the converter core extracted. Its results are given in the following table.

| Point            | Sense current | Addresses decoded | Depth  | CPU time |
|------------------|---------------|-------------------|--------|----------|
| ff, 70 C, 1.62 V | 1 nA          | 1 2 3 4 5         | 78.94% | 252 s    |
| ff, 70 C, 1.62 V | 5 nA          | 1 2 3 4 5         | 78.94% | 242 s    |
| ss, 0 C, 1.98 V  | 1 nA          | 1 2 3 4 5         | 83.15% | 300 s    |
| ss, 0 C, 1.98 V  | 5 nA          | 1 2 3 4 5         | 83.15% | 295 s    |

The figures come from `make crossings-decode` on commit e19f56a, 2026-12-25, two runs at a time. The four runs would add some 18 CPU-minutes to CI, so they are kept as a make target rather than as rows of signoff/crossings.toml.
