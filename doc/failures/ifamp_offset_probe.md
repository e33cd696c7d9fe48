# Offset bench could not read the extracted netlist

Once the IF amplifier simulated its extracted netlist, all 30 mismatch runs of ifamp_offset failed with `RHS "v(xifamp.x1.src_p)" invalid`. The deck built the tail net names in a foreach loop, which signoff cannot map onto the flat netlist, where the net is x1_src_p. The ten tail nets are now named one by one and the lowest is taken with vecmin, which works on both netlists.

Shown by `signoff sim signoff/limenrx.toml ifamp_offset --corner tt --samples 30` (extracted).
