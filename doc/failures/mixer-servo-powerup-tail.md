# Power-up tail too small under mismatch, too large for margin

With a 5.7 uA servo tail in the power-up phase, mix_start was ready in 640 ns at ss_hot, but one of ten mismatch samples needed 844 ns. In that sample the start-up aid stopped with the hold capacitor 65 mV short of its final voltage, because the mirror into the gain PMOS gate needs more current than nominal, and the pair slewed the rest at about 0.15 V/us. A 10 uA tail made the nominal ready time 410 ns at ss_hot, but the power-up loop crossed at 2 MHz with 48.2 degrees of margin at ss_cold and the step at the end of the phase grew to 15 to 19 mV. The tail is now about 7 uA (W=12, L=1), which gives 51.6 degrees or more and a ready time of 206 to 714 ns over the ten samples at ss_hot and ss_cold.

Run: mix_start at every corner and with ten samples at ss_hot and ss_cold, and g_loop_fast phase 0 at every corner (schematic).
