# Servo tail sources in triode at ss_cold

The servo's PMOS tails were W=1 L=1 devices mirrored from a W=2 diode. At ss_cold the tails kept only 0.13 V across them, so they acted as resistors and the servo's gain and crossover rose until g_loop had 45.7 degrees of margin. The tails, their diode and the input pair were widened four and two times so that they run in weak inversion, which leaves 0.15 V or more across the tails and gives 62.8 degrees at ss_cold.

Run: g_loop at ss_cold (schematic).
