# Sweep settle check read the prescaler's ripple above 4 GHz

After the LO buffers were tapered to four stages, lo_sweep at ff_cold stopped on four codes between 4.19 and 4.61 GHz (299, 351, 367 and 455), whose frequency moved by 4.55 to 5.99 MHz within their window, 0.11 to 0.13% against the 0.1% limit (lo_sweep, ff_cold, schematic). Each of these codes differs from the one before in bit 0 alone, so its whole step is about 5 MHz and no carry settles in it. The check compared the first and the last pair of periods in the read, and above 4 GHz a pair is 0.45 ns long, so the prescaler's load on lo_clk, which changes over two and four LO cycles as its first stages toggle, moved the reading by that much.

The check now compares groups of four periods where the read holds nine edges, which cancels that ripple, and keeps pairs in shorter reads (every code below about 3.1 GHz). On the same five sweeps the largest change fell to 0.066% at ff_cold and 0.045% at ff_hot, while ss_cold, whose reads are pairs, stays at 0.088%. The limit of 0.1% is unchanged, and a slow carry like the 161 MHz one of the ring's first sweep still exceeds it by far (unit test on a slowing ring).
