# Interdigitated load resistors widened the gain spread

The load resistors were drawn once as an ABBA group of half-width units (w = 0.5 um, same l), which LVS merges in parallel into the schematic's w = 1 um resistors. On the extracted netlist the gain at 25 MHz rose by 1.36 dB at ff_hot (to 46.55 dB) but by only 0.43 dB at ss_cold (to 42.24 dB). In the kit's model every unit has its own contact head and a 0.5 um unit loses a fixed part of its width, so the parallel pair is a few percent above the single resistor, and the extracted gain moved more at ff_hot than at ss_cold. The spread over corners became 4.32 dB against the goal of 4 dB. Splitting each resistor into two series halves instead adds a second pair of contact heads, about 300 ohm a resistor. The two load resistors of a stage are therefore single w = 1 um strips placed side by side in the same orientation.

Shown by `signoff sim signoff/limenrx.toml ifamp_ac` at ss_cold and ff_hot on the extracted netlist.
