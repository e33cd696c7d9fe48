# Fast mode compensated by a lower zero alone stayed slow

The first fix for the fast mode's phase margin kept its structure and moved the zero down, with 45 kohm in series with the 20 pF hold capacitor and 330 kohm of the 1 Mohm degeneration left in the fast mode. The fast-mode loop then had 59 to 110 degrees of margin, but node g needed 0.7 to 6.3 us to settle. The degenerated pair delivered only about 1 uA into the hold capacitor, and the start-up aid left the capacitor up to 130 mV short because it sensed ya, which the series resistor lifts above the capacitor voltage while the servo charges it. The aid now senses the capacitor side, and the fast part of the start-up runs with the degeneration shorted against a plant whose slow pole is removed (see the power-up phase in the mixer notes).

Run: g_loop with the fast mode held on and mix_start at every corner (schematic).
