# IF amplifier layout

## 1 Design

The IF amplifier is drawn by `layout/ifamp.py` on klayout.db from raw SKY130 layers, as one top cell named ifamp. `make layout` writes `build/gds/ifamp.gds`, which is built again before every sign-off and never committed. The picture below is made by `layout/layout_png.py ifamp build/gds/ifamp.gds doc/ifamp_layout.png` and shows diffusion, poly, li, met1, met2 and the MIM plates.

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
| Load resistors        | two series halves a load at w = 1 um and half the schematic's l, ABBA, both loads on one centroid |
| Split-tail capacitors | one plate, src_p on the top plate                                                             |
| Substrate taps        | a tap strip along the top of every row and a tap column at each end of the pair and the tails |

Every unit of a pair has its own diffusion island, because the two sides share no net. The drains leave downward to the signal tracks and the sources upward to the source tracks. Dummies have gate, source and drain tied to the taps in li. Stage 1 has the most drain straps, so its outputs take the signal tracks nearest its row.

Each load is drawn as two series halves at the full width, so both halves keep the width correction of the schematic's w = 1 um resistor. The four halves of a stage stand side by side, with the halves of out_n's load (XRLP) outside and those of out_p's load (XRLN) inside. The outer halves meet in a straight met1 link across the bottom heads of the inner ones, which carry li only, and the inner halves meet in li. At the top heads the two left halves, one of each load, are tied together and strapped down to the vdd rail, and the two right halves leave straight up to the signal tracks. LVS merges the series halves into the schematic's resistors, so the schematic keeps one resistor a load.

The extracted netlist keeps every half with its own contact head and the model's extra quarter square of body, so a load is about 6.5% above its schematic value in stage 1, 4.7% in stage 5 and 3.5% in stages 2 to 4. The head follows the resistor corner as closely as the sheet resistance does, so the extracted gain rises by the same 1.7 dB at every corner and the spread over corners is unchanged.

## 3 Area and wiring

The area and the extracted capacitance come from `signoff run signoff/ifamp.toml` and `signoff extract signoff/ifamp.toml ifamp` on the drawn layout.

| Figure                                    | Value             |
|-------------------------------------------|-------------------|
| Size                                      | 400.3 x 457.7 um  |
| Area (ifamp.area_um2)                     | 183,240 um2       |
| MIM plate area                            | 116,370 um2       |
| Wiring capacitance (ifamp.wiring_fF)      | 12,123 fF         |
| of which on the split-tail nodes          | 10,760 fF         |
| of which on if_p and if_n                 | 894 fF            |
| Stage 1 outputs (s1_p, s1_n), total each  | 35 and 38 fF      |
| Stage 2 to 4 outputs, total each          | 14 to 17 fF       |
| Amplifier outputs (out_p, out_n)          | 15 and 16 fF      |

Most of the wiring capacitance is the bottom plates of the split-tail capacitors to the substrate and the top-plate metal that Magic adds to each MIM, on nodes that already carry 10 to 80 pF. A stage output carries 7 to 11 fF to ground and 4 to 7 fF to its partner. Stage 1's outputs also carry 9 fF to the sources and 6 to 8 fF to the gates of their own side, from the column metal and straps of 20 fingers a side.

## 4 Sign-off

`signoff run signoff/ifamp.toml` ends in SIGNOFF PASS in about 12 s of wall time. Its results are listed below.

| Check  | Result                                                                          |
|--------|---------------------------------------------------------------------------------|
| drc    | no violation in the KLayout deck or in Magic's full rules                       |
| lvs    | 44 devices and 8 ports match                                                    |
| pex    | 12,123 fF of wiring                                                             |
| spec   | gain at 25 MHz from 43.48 dB (ss_cold) to 46.88 dB (ff_hot), at least 40 dB     |
| faults | ifamp_finger (one stage-1 pair unit with its drain on the other output) caught by lvs |

The gain row uses its own bench (ifamp_gain25) with the bias block and the detector included as schematics, so the amplifier keeps its real bias and load. Antenna and density rules are not run.

## 5 Extracted against schematic

The figures below come from `signoff sim signoff/limenrx.toml ifamp_ac ifamp_noise ifamp_offset envdet_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2`, once on the extracted netlist and once with `--schematic` (envdet_step on the extracted netlist only). The bias block, the detector and the slicer are schematics in both. The schematic no longer has estimated wire loads.

| Figure (bench)                 | Limit         | Netlist   | tt     | ss_cold | ss_hot | ff_cold | ff_hot |
|--------------------------------|---------------|-----------|--------|---------|--------|---------|--------|
| gain_min_db (ifamp_ac)         | 40 dB min     | extracted | 44.06  | 42.01   | 42.37  | 45.17   | 46.24  |
|                                |               | schematic | 44.54  | 42.98   | 43.32  | 44.59   | 45.63  |
| gain_25m_db (ifamp_ac)         | 40 to 47 dB   | extracted | 45.06  | 43.48   | 43.93  | 45.77   | 46.88  |
|                                |               | schematic | 45.02  | 43.77   | 44.16  | 45.39   | 46.41  |
| f_high_mhz (ifamp_ac)          |               | extracted | 72.6   | 59.3    | 57.4   | 93.5    | 90.6   |
|                                |               | schematic | 103.4  | 81.6    | 79.0   | 138.4   | 134.0  |
| noise_uvrms (ifamp_noise)      | 150 uV max    | extracted | 78.5   | 80.4    | 90.0   | 70.6    | 76.9   |
|                                |               | schematic | 78.2   | 79.8    | 89.4   | 70.6    | 76.8   |
| offset_mv (ifamp_offset)       | 40 mV max     | extracted | 11.95  | 12.05   | 11.96  | 11.75   | 11.96  |
|                                |               | schematic | 10.66  | 10.31   | 11.13  | 10.30   | 11.40  |
| step_ratio (envdet_step)       | 2 min         | extracted | 2.62   | 2.61    | 2.50   | 2.72    | 2.64   |
| step_ratio, 10 samples         | 2 min         | extracted | 2.44   | 2.38    | 2.31   | 2.55    | 2.50   |
| tail_burst_v (envdet_step)     | 0.15 V min    | extracted | 0.327  | 0.223   | 0.251  | 0.408   | 0.403  |
| hysteresis_mv, 10 samples      | 10 to 40 mV   | extracted | 20.0 to 28.5 | 22.7 to 32.4 | 23.0 to 31.8 | 17.1 to 24.8 | 17.6 to 24.5 |

The offset is the largest of 30 fixed-seed mismatch samples, and the mismatch step ratio is the smallest of 10. The gain spread at 25 MHz is 3.40 dB on the extracted netlist (goal at most 4 dB). Every row holds on the extracted netlist. The tightest is if_gain_ceiling at ff_hot, with 0.12 dB to spare, and if_gain keeps 2.01 dB at ss_cold. The extracted gain at 25 MHz lies within 0.5 dB of the schematic, because the extra contact heads of the loads make up for the half-width fingers of the common-centroid pairs in stages 2 to 5. The upper corner frequency is about 30% below the schematic's, from the wiring and the higher loads.

A bench at one corner (tt) took the CPU times below, as user time of the `signoff sim` command, extraction included.

| Bench                    | Extracted | Schematic |
|--------------------------|-----------|-----------|
| ifamp_ac                 | 2.6 s     | 1.2 s     |
| ifamp_noise              | 3.2 s     | 1.1 s     |
| ifamp_offset, 30 samples | 19 s      | 13 s      |
| envdet_step, no samples  | 19 s      | 13 s      |

The receiver's benches that instantiate the amplifier, the chain among them, have run on the extracted netlist in every whole sign-off run since the layout was added.

## 6 Merged fingers

Magic's netlist holds every finger of the common-centroid pairs and their dummies as a device of its own, 92 MOS devices in all. The receiver simulates the same netlist with each set of parallel fingers (same model, gate, bulk and size, on the same two channel nets in either order) merged into one device by `scripts/merge_fingers.py`, which `make layout` runs after `signoff extract`. A merged device has m and mult set to its finger count, so ngspice multiplies it and the kit's mismatch is drawn for the combined area, as for independent fingers in parallel. The junction areas are the fingers' mean, and every wiring capacitor is kept. signoff checks that the merged netlist matches the schematic and holds Magic's capacitance. The IF amplifier's own configuration still simulates Magic's netlist unmerged.

The merged netlist has 26 MOS devices. On it, ifamp_ac at tt gives 44.06396 dB and 45.06251 dB, equal to the unmerged netlist in every printed digit, and ifamp_offset at tt gives 12.53 mV for the worst of 30 samples (`signoff sim signoff/limenrx.toml ifamp_ac ifamp_offset --corner tt`). The first 400 ns of the tt chain transient gave the same supply current (1.49052 mA) and Newton iteration count (87,823) on both netlists, in 20% less CPU time (one ngspice run of each deck, three runs sharing the machine).
