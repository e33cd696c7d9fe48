# Mixer stuck with node g near 0 V after a supply ramp

After a 100 ns supply ramp the 20 pF capacitor at the servo output started discharged, so the gain PMOS mirror carried no current and node g stayed near 0 V. The degenerated servo pair gives well under 1 uA for a 0.35 V error, and ya climbed at about 0.05 V/us, so node g needed tens of microseconds to reach vg_ref. A follower now charges the capacitor until a copy of the mirror NMOS carries 3.75 uA, and a power-up timer bypasses the degeneration and puts 7.5 kohm in series with the capacitor for the first few microseconds. Node g then settles within 20 mV of vg_ref 767 to 979 ns after the supply reaches 90 %.

Run: mix_start at tt (schematic), node g at 0.078, 0.008 and 0.000 V at 0.2, 1 and 6 us before the change.
