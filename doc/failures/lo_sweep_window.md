# Sweep window too short to show settling at ss_cold

A settle check needs three periods after the code change, so that two pairs of periods can be compared without the prescaler's alternate-cycle ripple. With 4 ns a code, the lowest codes at ss_cold (970 MHz, 1.03 ns a period) held three or four rising edges depending on phase, and the 2.5 ns read after the 1.5 ns settle held only two, so the old figure came from a single period there (lo_sweep, ss_cold, schematic). Each code now lasts 4.4 ns, which holds four edges down to 909 MHz, and the check falls back on the last four edges after the code change when the read is shorter.

The first check allowed 2 MHz of change in every code. At ff_cold it stopped the sweep on 11 codes between 3.6 and 4.7 GHz that moved by 2.0 to 2.8 MHz (lo_sweep, ff_cold, schematic). Several of them follow a change of bit 0 alone, and the change grows with frequency over all windows, so it is the resolution of a read on pairs of 0.2 ns periods, not settling. The limit is now 0.1% of the code's frequency, which the worst code at ff_cold meets with a factor of 1.6 and a slow carry like the one in the ring's first sweep (161 MHz at ss_cold) exceeds by far.
