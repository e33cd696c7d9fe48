# Chain listened at a slower LO than its search measured

The chain's receiver transient ran with a 20 ps time-step cap, and the search's code runs with 10 ps. The ring's frequency in ngspice falls with the square of the step, as expected of trapezoidal integration, so the receiver listened at another LO than the one that the search had counted. At tt, code 114, the code run gave 2412.99 MHz at 10 ps, 2407.07 MHz at 15 ps and 2399.07 MHz at 20 ps, and the receiver deck read lo_div at 2399.02 MHz during the pattern against a count of 2413 MHz, 13.98 MHz off (`signoff sim` of a scratch chain bench with a three-bit pattern at tt, IF amplifier extracted, other blocks schematic). The IF was therefore about 41 MHz in place of 27 MHz in every chain run before this one.

Both runs now take the same cap, and the receiver prints the frequency that it sees (lo_div_mhz) and its distance from the count (lo_div_error_mhz). In the same scratch bench with both at 10 ps the receiver read 2413.00 MHz, 0.01 MHz from the search. A 10 ps receiver transient takes about twice the CPU time of a 20 ps one (671 s against 317 s for the three-bit pattern, run at different times on the shared machine), which would make the chain the whole CI run's length twice over. Both runs therefore take 20 ps. The search and the receiver then simulate the same ring, and by the square law from the three steps above it runs about 19 MHz (0.8%) below the frequency of a vanishing step at 2.4 GHz, a shift well inside the spread of the corners. The tuning rows (lo_window, lo_step) come from lo_sweep at an 8 ps cap.
