# Mixer input resistance collapsed by the feedback resistor and Cgd

The first gain stage had a 50 kohm feedback resistor and a mainly capacitive load, so its gain was 4.4 with the output about 67 degrees behind the inverted input. The feedback resistor then loaded the input as R_f/(1 + A), and Cgd added a conductance of about w Cgd A sin(phase), which together gave 5.7 kohm instead of the 11 kohm that the Q 15 match needs. The feedback resistor was raised to 150 kohm, and a res_high_po load AC-coupled to node g was added to hold the output within about 50 degrees of the inverted input at a gain near 2.6. The input resistance is now 10.1 to 12.1 kohm over the corners.

Run: rf_input at tt (schematic), first cut cin_ff 27, rin_kohm 5.7, rf_gain 4.4.
