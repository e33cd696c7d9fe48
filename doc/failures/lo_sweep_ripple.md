# Code frequency read from an odd number of periods

The first lo_sweep script took the frequency from every period in the settled part of a window. The prescaler's first stage loads alternate LO cycles differently, so consecutive periods alternate by about 1% (464 and 468 ps at ff_cold), and an odd count of periods turned that ripple into false steps of several MHz (lo_sweep, ff_cold, schematic). The script now measures over an even number of periods. The same run showed that an ordinary code settles within its first period.
