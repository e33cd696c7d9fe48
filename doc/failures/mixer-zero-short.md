# Shorting the zero resistor in the power-up phase

In the power-up phase node g reached vg_ref within about 0.3 us and then crept the last 20 to 50 mV with a time constant near 0.4 us. That tail is set mostly by the zero resistor times the hold capacitor. Shorting the zero resistor with an NMOS during the power-up phase removed the tail but left the power-up loop with 28 degrees of margin (46 degrees with a narrow switch, which still slowed ff_hot to 1.04 us). The zero resistor stays in place. The resistor is 7.5 kohm, and the degeneration bypass in the power-up phase sets the servo gain, which brought the slowest corner to 0.62 us.

Run: g_loop with the power-up phase held and mix_start at every corner (schematic).
