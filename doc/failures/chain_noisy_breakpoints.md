# Noisy chain stopped on its own lo_div record

The noisy chain (chain_noisy at tt) ended without figures in the CI run of commit 6f2816b: reading lo_div raised "times must rise". Its port noise is a trrandom source with a new value every 100 ps, and ngspice sets a breakpoint at each one and at each corner of the data envelope. The record held 30 pairs of samples at one time (at 800 ns and the other envelope corners), which the reader refused as if time had stepped back. The chains without noise had passed the same reader.

Two things were wrong. First, the reader: a time written twice is a breakpoint, not a fault, so the reader now keeps the later sample of each time and still fails where time steps back (two known-answer tests: a record with over 400 repeated time stamps reads 2410.00 MHz as the clean record does, and two swapped samples fail). Read with that reader, the failed run's record gives 2422.34 MHz against the search's count of 2417 MHz, 5.3 MHz off.

Second, the search: its code runs had the port noise off, so they took the plain 20 ps steps, while in the receiver each breakpoint cut the next step short. The record held 186353 samples over 2.32 us where 20 ps steps give 116000, and the ring's simulated frequency depends on the steps (failure note on the chain's listening step). The search now keeps the noise source on, with the carrier and the blocker at zero, so both runs take the same steps. A unit test checks that the search deck and the receiver deck hold the same noise source. A project row (noisy_lo_div) holds the noisy receiver's LO within 2 MHz of its search's count, as chain_lo_div does for the chain.
