# Interdigitated load resistors widened the gain spread

The load resistors were drawn once as an ABBA group of half-width units (w = 0.5 um, same l), which LVS merges in parallel into the schematic's w = 1 um resistors. On the extracted netlist the gain at 25 MHz rose by 1.36 dB at ff_hot (to 46.55 dB) but by only 0.43 dB at ss_cold (to 42.24 dB). The kit's model narrows the effective width of a 0.5 um resistor by a fixed amount and adds a contact head to every unit, and the low-resistance corner weights this more. The spread over corners became 4.32 dB against the goal of 4 dB. Splitting each resistor into two series halves instead adds a second pair of contact heads, about 300 ohm a resistor. The two load resistors of a stage are therefore single w = 1 um strips placed side by side in the same orientation.

Shown by `signoff sim signoff/limenrx.toml ifamp_ac` at ss_cold and ff_hot on the extracted netlist.
