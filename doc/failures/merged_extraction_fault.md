# Split-tail fault refused by the merged extraction

Once the receiver simulated its own merged extraction of the IF amplifier (`extracted` in `signoff/limenrx.toml`), the planted fault that drew stage 1's split-tail capacitor at a tenth of its area in the layout script alone could no longer reach a bench. `signoff extract` compares the layout with the schematic before it writes the netlist, and stopped on the capacitor (area 3994 against 40000 um2), so `make extracted` failed in the fault's copy (patched copy, `make extracted`). signoff also compares a project's own extraction with the schematic, so the fault would have failed the run without moving a figure.

The fault now enters the capacitor at a tenth in the schematic and the layout alike, a slip in the design value rather than in the drawing. The patched layout matches its schematic, the merged netlist is built, and if_gain fell to 39.60 dB at tt on it (`signoff sim` of ifamp_ac on the patched copy, extracted). Both fault entries were caught in the whole CI runs of commits 67612ab and f906e97. The layout-only slip is caught by the LVS of the IF amplifier's own configuration, like the cross-connected finger.
