# Start-up aid alone left the servo too slow

The first start-up aid only charged the servo capacitor until the mirror NMOS copy reached its threshold, which leaves ya 40 to 70 mV short of its final value. The servo then closed the gap with its own 1.8 us time constant, and node g was still 45 to 60 mV low after 4 us at tt. Bypassing the degeneration during power-up made the servo fast but it rang, with node g swinging between 0.21 and 0.43 V at tt, because the servo and node g then formed two integrators with no zero. A 7.5 kohm resistor in series with the hold capacitor during the fast mode adds the zero, and node g settles in under 1 us at every corner.

Run: mix_start at tt and ss_hot (schematic), with the follower alone and with the bypass but no series resistor.
