# Sweep window too short to show settling at ss_cold

A settle check needs three periods after the code change, so that two pairs of periods can be compared without the prescaler's alternate-cycle ripple. With 4 ns a code, the lowest codes at ss_cold (970 MHz, 1.03 ns a period) held three or four rising edges depending on phase, and the 2.5 ns read after the 1.5 ns settle held only two, so the old figure came from a single period there (lo_sweep, ss_cold, schematic). Each code now lasts 4.4 ns, which holds four edges down to 909 MHz, and the check falls back on the last four edges after the code change when the read is shorter.
