# Noisy chain stopped on its own lo_div record

The noisy chain (chain_noisy at tt) ended without figures in the CI run of commit 6f2816b: reading lo_div raised "times must rise". Its port noise is a trrandom source with a new value every 100 ps, and ngspice sets a breakpoint at each one and at each corner of the data envelope. The record held 30 pairs of samples at one time (at 800 ns and the other envelope corners), which the reader refused as if time had stepped back. The chains without noise had passed the same reader.

The reader now keeps the later sample of each time and still fails where time steps back (two known-answer tests: a record with over 400 repeated time stamps reads 2410.00 MHz as the clean record does, and two swapped samples fail). Read with it, the failed run's record gives 2422.34 MHz against the search's count of 2417 MHz, 5.3 MHz off.

That offset comes from the steps. The search's code runs have the port noise off, so they take the plain 20 ps steps, while in the receiver each breakpoint cuts the next step short: the record held 186353 samples over 2.32 us where 20 ps steps give 116000, and the ring's simulated frequency rises as its steps shrink (failure note on the chain's listening step). Keeping the noise source on in the search was tried in the CI run of commit 1e5ec77. There the first code run stopped at its first pause, at 6 ns, with "timestep too small" on a code source, so the noisy chain gave no figures again. The search is back to a quiet noise source. The noisy chain prints lo_div_mhz and lo_div_error_mhz, and no row holds them: its IF is about 5 MHz above the chain's at tt, inside the IF band, and the noisy rows judge the '0' bits and the IF noise. The chain's own row chain_lo_div holds the receiver without noise within 2 MHz of its search.
