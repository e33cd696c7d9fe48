# Node g limited by the gain stage gate charging through 150 kohm

After a supply ramp, node g can only rise as fast as the gain NMOS gate, which charges from the output through the 150 kohm self-bias resistor and the 1.25 pF DC block. At ss_hot the gate took about 0.6 us to reach 1.2 V and node g was still 270 mV low at 0.3 us. The same resistor puts a pole near 0.6 MHz in the servo's plant, which kept any fast servo with 45 degrees of margin below about 1 MHz. A PMOS across the self-bias resistor, on during the power-up phase only, ties the gate to the output. No DC current flows in the resistor, so the operating point is the same with the switch on or off.

Run: mix_start at ss_hot (schematic), with the gate, output and node g saved.
