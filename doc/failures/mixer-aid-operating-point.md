# Start-up aid on at the operating point

With ten fixed-seed mismatch samples at ff_cold, the start-up aid's follower XMk stayed weakly on at the operating point in some samples, because its reference XMu can exceed XMv's final current once the two are mismatched. The aid then held the hold capacitor and took node g from the servo: g_loop gave a loop gain of 0.006 in one sample (about 500 in the others), and mix_start left node g 33 to 98 mV from vg_ref in two samples. Every bench that starts from an operating point, the chain included, sees that state.

XMe now feeds the follower from the supply only while fast is low, so the aid acts in the power-up phase alone. With the same ten samples at ff_cold the loop gain is 488 to 564 in every sample (g_loop) and node g ends within 6.2 mV of vg_ref (mix_start, rf_noise), all schematic. Two samples are then ready only at 1.5 and 1.9 us at ff_cold, outside the mismatch row's corners, as the note "limenrx corners, crossings and mismatch" records.
