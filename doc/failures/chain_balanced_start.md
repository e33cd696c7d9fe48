# Chain started from the ring's metastable point

To shorten the chain transient, the receiver run was started with no initial condition on the ring, which leaves it at its metastable point in the operating point, and a 12 fC current pulse into one ring node at 50 ps. Both LO buffers then sit low, so both mixer switches are off in the operating point. The IF amplifier started balanced and data stayed low from 0 ns, with no LO-start transient, but the receiver decoded none of the three '1' bits at tt, ss_hot and ss_cold (bit error mask 22) and drew 1.33 mA at tt against 1.49 mA (`signoff sim` of chain with the pattern from 400 ns, at tt, ss_hot and ss_cold, IF amplifier extracted, other blocks schematic).

In that operating point node g sits at 1.64 V with the mixer core off, and the servo's pair has pulled ya and yhold to 0 V, so the gain stage's PMOS is off. start is high, but fast is also high, because prime is charged in a DC solution, and the start-up aid only charges yhold while fast is low. Nothing lifts yhold when the LO starts, and the servo stays there. A power-up from 0 V passes through the power-up phase and never reaches this state (startup, mix_start).

The chain now holds both ring phases high in its operating point (a0 at vdd, b0 at 0.8 vdd), so both mixer switches conduct. The servo starts in its normal state, the ring leaves in its differential mode within 20 ns, data stays low from 0 ns, and the pattern starts at 300 ns (`signoff sim` of chain at every corner at -50 dBm and at tt at -55 dBm, all decoded, and the whole CI run of commit f906e97; IF amplifier extracted, other blocks schematic). The state is a second stable point of the servo once the power-up phases are over: with node g near the supply and the gain stage off, the final loop cannot bring it back. It is recorded with the start-up after supply dips, which is still open.
