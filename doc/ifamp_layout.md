# IF amplifier layout

## 1 Design

The IF amplifier is drawn by `layout/ifamp.py` on klayout.db from raw SKY130 layers, as one top cell named ifamp. `make layout` writes `build/gds/ifamp.gds`, which is built again before every sign-off and never committed. The picture below is made by `layout/ifamp_png.py` and shows diffusion, poly, li, met1, met2 and the MIM plates.

![IF amplifier layout](ifamp_layout.png)

A column on the left holds the two input coupling capacitors, one above the other, and the two bias resistors to vcm run under this column and the first stage. The five stages follow from left to right. Every stage column contains, from the bottom, its load resistors and load capacitor, the signal tracks, one device row, the source tracks and vss rail, and the split-tail capacitor on top. The input pair sits at the left of the device row and its two tail halves beside it. Signal tracks are met2 and straps are met1. vss, nb_if and vdd run the full width.

The MIM capacitors take 64% of the area. The split-tail and input capacitors are drawn tall and as narrow as their stage allows (at most 400 um high), because a square plate would set the stage width and lengthen every signal track. LVS compares a MIM by its area, which is kept within 0.01% of the schematic.

The ports are labelled in the top cell as listed below.

| Port  | Layer | Place                                    |
|-------|-------|------------------------------------------|
| vdd   | met2  | rail under the load resistors, left end  |
| vss   | met2  | rail above the device rows, left end     |
| if_p  | met1  | top plate landing of the lower input MIM |
| if_n  | met1  | top plate landing of the upper input MIM |
| vcm   | met1  | far end of the bias resistors            |
| out_p | met2  | stage 5 track, right edge                |
| out_n | met2  | stage 5 track, right edge                |
| nb_if | met2  | rail under the signal tracks, left end   |

## 2 Matching

The matching choices for each group of devices are given below.

| Group                 | Arrangement                                                                                   |
|-----------------------|-----------------------------------------------------------------------------------------------|
| Stage 1 pair          | 10 units a side of two 5 um fingers (l = 0.5 um), ABBA repeated five times, one dummy at each end |
| Stage 2 to 4 pairs    | 2 units a side of one 1.25 um finger (l = 0.3 um), ABBA, one dummy at each end               |
| Stage 5 pair          | 2 units a side of one 2.5 um finger (l = 0.3 um), ABBA, one dummy at each end                |
| Tail halves           | one unit each with the schematic's fingers, side by side next to their pair, one dummy at each end |
| Load resistors        | single w = 1 um strips, side by side in the same orientation                                 |
| Split-tail capacitors | one plate, src_p on the top plate                                                             |
| Substrate taps        | a tap strip along the top of every row and a tap column at each end of the pair and the tails |

Every unit of a pair has its own diffusion island, because the two sides share no net. The drains leave downward to the signal tracks and the sources upward to the source tracks. Dummies have gate, source and drain tied to the taps in li. Stage 1 has the most drain straps, so its outputs take the signal tracks nearest its row.

The load resistors are not interdigitated. Half-width units in parallel raised the extracted gain by 1.36 dB at ff_hot and 0.43 dB at ss_cold, which took the spread over corners past its 4 dB goal, and series halves add a contact head pair to each resistor.

## 3 Area and wiring

The area and the extracted capacitance come from `signoff run signoff/ifamp.toml` and `signoff extract signoff/ifamp.toml ifamp` on the drawn layout.

| Figure                                    | Value             |
|-------------------------------------------|-------------------|
| Size                                      | 382.3 x 473.7 um  |
| Area (ifamp.area_um2)                     | 181,120 um2       |
| MIM plate area                            | 116,370 um2       |
| Wiring capacitance (ifamp.wiring_fF)      | 12,110 fF         |
| of which on the split-tail nodes          | 10,773 fF         |
| of which on if_p and if_n                 | 894 fF            |
| Stage 1 outputs (s1_p, s1_n), total each  | 35 and 38 fF      |
| Stage 2 to 4 outputs, total each          | 14 to 16 fF       |
| Amplifier outputs (out_p, out_n)          | 15 fF each        |

Most of the wiring capacitance is the bottom plates of the split-tail capacitors to the substrate and the top-plate metal that Magic adds to each MIM, on nodes that already carry 10 to 80 pF. A stage output carries 7 to 11 fF to ground and 4 to 7 fF to its partner. Stage 1's outputs also carry 9 fF to the sources and 6 to 8 fF to the gates of their own side, from the column metal and straps of 20 fingers a side.

## 4 Sign-off

`signoff run signoff/ifamp.toml` ends in SIGNOFF PASS in about 12 s of wall time. Its results are listed below.

| Check  | Result                                                                          |
|--------|---------------------------------------------------------------------------------|
| drc    | no violation in the KLayout deck or in Magic's full rules                       |
| lvs    | 44 devices and 8 ports match                                                    |
| pex    | 12,110 fF of wiring                                                             |
| spec   | gain at 25 MHz from 41.81 dB (ss_cold) to 45.20 dB (ff_hot), at least 40 dB     |
| faults | ifamp_finger (one stage-1 pair unit with its drain on the other output) caught by lvs |

The gain row uses its own bench (ifamp_gain25) with the bias block and the detector included as schematics, so the amplifier keeps its real bias and load. Antenna and density rules are not run.

## 5 Extracted against schematic

The figures below come from `signoff sim signoff/limenrx.toml BENCH --corner C`, once on the extracted netlist and once with `--schematic`. The schematic no longer has estimated wire loads.

| Figure (bench)             | Limit         | Netlist   | tt     | ss_cold | ss_hot | ff_cold | ff_hot |
|----------------------------|---------------|-----------|--------|---------|--------|---------|--------|
| gain_min_db (ifamp_ac)     | 40 dB min     | extracted | 42.48  | 40.48   | 40.90  | 43.47   | 44.62  |
|                            |               | schematic | 44.54  | 42.98   | 43.32  | 44.59   | 45.63  |
| gain_25m_db (ifamp_ac)     | 40 to 47 dB   | extracted | 43.38  | 41.81   | 42.32  | 44.03   | 45.20  |
|                            |               | schematic | 45.02  | 43.77   | 44.16  | 45.39   | 46.41  |
| f_high_mhz (ifamp_ac)      |               | extracted | 76.5   | 62.3    | 60.3   | 98.8    | 95.6   |
|                            |               | schematic | 103.4  | 81.6    | 79.0   | 138.4   | 134.0  |
| noise_uvrms (ifamp_noise)  | 150 uV max    | extracted | 80.8   |         | 92.5   |         |        |
|                            |               | schematic | 78.2   |         | 89.4   |         |        |
| offset_mv (ifamp_offset)   | 40 mV max     | extracted | 13.15  | 13.25   |        |         |        |
|                            |               | schematic | 12.20  | 11.98   |        |         |        |

The offset is the largest of 30 fixed-seed mismatch samples. The gain spread at 25 MHz is 3.39 dB on the extracted netlist (goal at most 4 dB). Every row holds on the extracted netlist, but if_gain has only 0.48 dB to spare at ss_cold. About 1.5 dB of the loss against the schematic comes from the half-width fingers of the common-centroid pairs in stages 2 to 5, and the rest from the wiring, mostly above 25 MHz.

A bench at one corner took the CPU times below.

| Bench                    | Extracted | Schematic |
|--------------------------|-----------|-----------|
| ifamp_ac                 | 1.9 to 2.4 s | 1.0 to 1.3 s |
| ifamp_noise              | 2.3 to 2.6 s | 1.0 to 1.4 s |
| ifamp_offset, 30 samples | 18 s      | 12 s      |

The chain and the other receiver benches that instantiate the amplifier were not run on the extracted netlist, apart from lo_leak at tt (2.99 mV extracted, 3.14 mV schematic).
