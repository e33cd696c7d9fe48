# Coarse time step moves the sweep's frequencies

To cut the CPU of lo_sweep, its 5 ps time step cap was raised. At 20 ps the transient stopped at 134 ns with a timestep too small at a code edge (lo_sweep deck, tt, schematic). At 10 ps it ran in 303 s at ss_cold and 354 s at ff_cold, but both runs stopped at their last point with the same error, and every frequency read low. Compared with the 5 ps run, codes near 1.5 GHz read 1.0 to 1.5 MHz low at tt, code 511 read 29 MHz low at ff_cold, and the best code's error at ff_cold moved from 3.14 to 6.53 MHz (lo_sweep, ff_cold, schematic). The error grows with the square of the step and of the frequency, as expected of trapezoidal integration. The cap is now 8 ps with KLU, which reads codes near 1.5 GHz about 0.5 MHz below the 5 ps run. The run ends on a window edge, because in short runs a stop time 75 ps before a code edge failed in the same way at 10 ps, while an end on a window edge ran through at 7, 8 and 10 ps.
