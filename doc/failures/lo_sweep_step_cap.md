# Coarse time step in the LO sweep

To cut the CPU of lo_sweep, its 5 ps time step cap was raised. At 20 ps the transient stopped at 134 ns with a timestep too small at a code edge (lo_sweep deck, tt, schematic). At 10 ps with KLU it ran in 303 s at ss_cold and 354 s at ff_cold, but every frequency read low. Compared with the 5 ps run, codes near 1.5 GHz read about 1 MHz low at tt, code 511 read 29 MHz low at ff_cold, and the best code's error at ff_cold moved from 3.14 to 6.53 MHz (lo_sweep, ff_cold, schematic). The error grows with the square of the step and of the frequency, as expected of trapezoidal integration. The cap is now 8 ps, which reads codes near 1.5 GHz about 0.5 MHz and codes near 2.4 GHz at ff_cold about 1.7 MHz below the 5 ps run.

Both 10 ps runs, and the first 8 ps runs at ss_cold and ff_cold, also stopped with a timestep too small at their last code edge, where all nine code bits switch at once (lo_sweep, ss_cold and ff_cold, schematic). The pulse sources place their breakpoints for that instant a rounding error apart, and at 2 us the step between them cannot be resolved. Each code bit now switches 2 ps after the bit below it, and the run ends 0.4 ns after the last code edge. The next runs at both corners ran through.
