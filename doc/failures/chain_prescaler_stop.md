# Prescaler stops in the receiver under mismatch at ss_cold

In fixed-seed sample 2 at ss_cold the chain's search stops at its second code. At code 384 the receiver deck's lo_clk tops at 1.15 V of 1.62 V from 20 to 48 ns, and lo_div stays at 0 V, so the prescaler no longer divides. At code 256 (2083.81 MHz) lo_clk reaches 1.32 V and lo_div toggles. The chain stops there with the message that lo_div showed fewer than three rises, because the logic cannot count a code that shows no edges (`signoff sim` of chain at ss_cold with 2 samples and a scratch run of the same sample's receiver deck at both codes, IF amplifier extracted, other blocks schematic). The die fails its calibration. lo_clk comes from a first buffer inverter with a minimum-size nfet (XLC1, 0.42/0.15 um), whose threshold spreads about 55 mV (sigma) in the kit's model, and the low top of lo_clk points to this sample's draw there.

The searches before ran each code on a separate ring deck, which instantiated the bias, mixer, ring and prescaler first and in the same order as the receiver, so it drew the same mismatch for those blocks (vg_ref 351.6409 mV in both under sample 2, 273.9970 mV under sample 1). That deck did not hold the receiver's wiring loads (among them 5 fF more on lo_clk) or the blocks after the prescaler, and under sample 2 it read code 384 at 2320.11 MHz with the prescaler dividing. With the ring moved ahead of the bias in that deck, sample 1 draws another die (vg_ref 338.3405 mV, code 460 at 2410.74 MHz against 2414.69 MHz). The search now runs the receiver deck itself, so it sees the prescaler with the receiver's loads and draws, and stays on the same die if the receiver's order changes.

The fix is in the LO buffers, which now taper over four stages (failure note on the LO buffers). With them the search of this sample runs through all nine codes and keeps code 479 at 2415.47 MHz (`make chain_mismatch`, ss_cold, sample 2).
