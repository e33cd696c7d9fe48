# Node g burst check ended before the peak

The first mixer_conv deck stopped at 520 ns, 320 ns into the burst, while node g was still drifting. The servo crosses near 100 kHz, so the rectified transconductor current moves g for about a microsecond before the servo pulls it back. A 2.5 us run at tt showed the peak near 800 ns (23 mV) against 17 mV at 520 ns. The deck now runs to 1.3 us and takes the largest error from 300 ns on.

Run: mixer_conv at tt (schematic).
