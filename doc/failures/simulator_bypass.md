# Device bypass gave a false operating point

To cut CI time, every simulation ran for one trial with ngspice's device bypass (`options = "bypass=1"` in the configuration's [spice] table), which skips a transistor's evaluation while its terminal voltages move less than the Newton tolerances. All of these runs are on commit 88a3e8c, with the IF amplifier extracted in the chain and every other block schematic. Over the first 60 ns of the chain deck at ss_cold it cut the CPU time by 19% (26.4 s against 32.7 s) and over the first 60 ns of lo_sweep at tt by 18%, with the same Newton iteration count, and lo_sweep at ff_hot (schematic) kept its figures against the CI run of commit 6f2816b (best error 4.458 against 4.485 MHz, largest step 15.22 against 15.26 MHz, best code 22 in both).

In `make chain_mismatch` with bypass, samples 3 and 4 at ss_cold decoded 1 x 0 0 0 0 (four bit errors) and drew 1.444 and 1.459 mA, because the operating point had vg_ref at 1.61 V, nb_mix at 0.01 V and vcm at 0.05 V: the mixer's bias branch, vcm and vg_ref were off while the IF amplifier's bias was on. The same sample 3 had decoded every bit without bypass (vg_ref 403.1 mV). An operating point of that sample's chain deck without bypass gives vg_ref 403.1 mV, nb_mix 0.814 V and vcm 1.510 V; started from the bypassed solution as a nodeset, without bypass, it returns to the same 403.1 mV. The bypassed state is therefore not a solution of the circuit, and bypass let Newton stop on it.

Bypass is off again, and every figure of the run with it was discarded. CI time is cut elsewhere.
