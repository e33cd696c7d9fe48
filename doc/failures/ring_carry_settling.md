# Slow settling at the major carry at ss_cold

In the first full sweep at ss_cold the frequency at code 256 read 161 MHz above its neighbours (lo_sweep, ss_cold, schematic). At the carry from 255 to 256 the small legs switched off before the 90 um bit 8 switch turned on, because a minimum inverter drove that switch and the kit inverter on c8 also drove the 45 um NMOS switch. The ring slowed to a 755 ps period and needed about 1.8 ns to recover, which overlapped the measured part of the window. Bits 6 to 8 now have their own gate drivers scaled with their switches, so the code line drives only one small inverter, and the measured part of each window starts 1.5 ns after the code change.
