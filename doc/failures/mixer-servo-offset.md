# Servo offset under mismatch keeps node g outside 20 mV

With ten fixed-seed mismatch samples, mix_start at ss_hot and ss_cold never brought node g within 20 mV of vg_ref. At the end of the record node g stood 31 to 189 mV away, with the start-up phases over and the aid off, so the distance is the servo's own input offset. In the degenerated pair every current mismatch between the two tails or the two load devices flows through the degeneration resistor, so the offset is about the mismatch current times half of 1 Mohm. The 2.5 uA tails (W=4, L=1) and loads (W=1, L=1) in weak inversion give a few percent of current mismatch, which is tens of millivolts. rf_noise with the mixer before the start-up rework gave 2 to 22 mV in five samples at ss_hot, and the same circuit with one device added gave 1 to 81 mV, so the earlier samples were a favourable draw. A fix had to cut the mismatch current that the resistor sees. One trial ran the pair from 0.5 uA tails (W=4, L=5) with W=2, L=8 loads, and added 2.5 uA tails switched on only in the power-up phase. The spread at ss_hot fell to 3 to 23 mV (nine of ten samples within 20 mV), but switching the extra tails off moved node g by 27 to 33 mV and the ready time rose to 1.2 to 1.6 us at every corner, so the trial was not kept. The degeneration was then removed. The pair (W=16, L=1) now runs in weak inversion from one shared tail with W=4, L=4 loads, and the start-up phases switch tail current instead of shorting resistors. A tail mismatch is common to both sides, and a load mismatch is referred to the input at about its own threshold mismatch. With the same ten samples node g ends 0.0 to 7.2 mV from vg_ref at ss_hot and 0.2 to 6.8 mV at ss_cold, and the ready time is 206 to 714 ns.

Run: mix_start with ten samples at ss_hot and ss_cold, rf_noise with five samples at ss_hot, and for the trial mix_start at every corner and with ten samples at ss_hot (schematic). For the fix, mix_start and rf_noise with ten samples at ss_hot and ss_cold (schematic).
