# Power-up switches on one slow ramp passed through low-margin states

The self-bias bypass and the degeneration bypass were first driven directly by the rising power-up ramp. Their thresholds differ by about 0.2 V because their sources sit at different voltages, so the ramp passed through states in which the self-bias resistor was already back while the servo still had most of its power-up gain. With the ramp held at 20 to 30 % of the supply, g_loop gave 36 to 41 degrees at ss_cold, and 12 to 20 degrees with extra tail current in the power-up phase. A second, slower ramp for the self-bias bypass made the ready time 1.6 to 2.0 us at the slow corners, because the servo then worked with its settling-phase gain against the lower plant gain of the bypassed stage. The ramp now drives both switches through a two-inverter buffer, so they change together within nanoseconds. The tail boost was dropped.

Run: g_loop with the power-up ramp held at 0 to 70 % of the supply at every corner, and mix_start at every corner (schematic).
