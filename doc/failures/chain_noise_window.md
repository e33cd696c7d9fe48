# IF output noise read over the start-up transient

The noisy chain first took the IF output noise over the 300 ns before the pattern starts and read 164 mV rms (chain_noisy, tt, schematic). In that window the differential output still swings by several hundred millivolts, with a mean moving from +486 mV to -297 mV, because the mixer's IF outputs step when the LO starts and the split-tail stages pass that step as a slow transient. The noise is now read over the last '0' bit from 200 ns after its start, where the same record gives 29 mV rms.
