# Half-width load units widened the gain spread

The load resistors were first interdigitated as an ABBA group of half-width units (w = 0.5 um, same l), which LVS merges in parallel into the schematic's w = 1 um resistors. On the extracted netlist the gain at 25 MHz rose by 1.36 dB at ff_hot (to 46.55 dB) but by only 0.43 dB at ss_cold (to 42.24 dB). In the kit's model a 0.5 um unit loses a fixed part of its width, and that correction is not the one of a 1 um strip, so the parallel pair came out a few percent above the single resistor by an amount that depends on the corner. The spread over corners became 4.32 dB against the goal of 4 dB, and the loads went back to single strips side by side.

The loads are now split into two series halves at the full width (w = 1 um, half the drawn length each), placed A B B A. LVS merges the halves back into the schematic's resistors, so the schematic is unchanged. Each half keeps its own contact head in the extracted netlist, and the model adds about a quarter square of body to each half, so a load rises by about 6.5% in stage 1, 4.7% in stage 5 and 3.5% in stages 2 to 4. The head scales with the resistor corner much as the sheet resistance does, so the increase is the same at every corner to within 0.1%. The extracted gain at 25 MHz rose by 1.67 dB at ss_cold (to 43.48 dB) and by 1.68 dB at ff_hot (to 46.88 dB), and the spread stayed at 3.40 dB.

Shown by `signoff sim signoff/limenrx.toml ifamp_ac` at ss_cold and ff_hot on the extracted netlist of each arrangement.
