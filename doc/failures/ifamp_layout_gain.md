# IF gain lost in the first IF amplifier layout

The first layout missed if_gain on its extracted netlist, with 39.99 dB from 5 to 50 MHz at ss_hot against 43.32 dB on the schematic. Two causes added up. The common-centroid pairs of stages 2 to 5 are split into two units a side, so their fingers are half as wide (1.25 um in stages 2 to 4, 2.5 um in stage 5), and the kit's model gives the narrower devices less gm. The same split drawn into the schematic cost 1.46 dB at ss_hot. The rest came from wiring. Square MIM capacitors made every stage as wide as its split-tail capacitor, so the signal tracks ran up to 230 um side by side at a 1 um pitch, with 11 to 19 fF across each output pair and 10 to 16 fF to ground.

The split-tail and input capacitors were then drawn tall and as narrow as their stage (at most 400 um high, same area), which roughly halved the track lengths. The track pitch went to 2 um and more, the load resistors were turned so that the outputs leave from the heads next to the tracks, and stage 1's outputs took the tracks nearest its row. The extracted figure rose to 40.90 dB at ss_hot and 40.48 dB at ss_cold, the worst corner. The device sizes were kept.

Shown by `signoff sim signoff/limenrx.toml ifamp_ac` at ss_hot and ss_cold on the extracted netlist and with `--schematic`, and by one ngspice run of the same deck with the split pairs written into the schematic.
