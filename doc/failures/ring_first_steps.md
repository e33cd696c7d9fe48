# Large steps at the lowest codes at ff

With 2.5/5 um stages, a 1.7 kohm always-on leg and a 90 kohm LSB leg, the step from code 0 to code 1 was 19 MHz at ff_cold in a static-code transient (schematic), and the lowest codes stepped by 16 to 18 MHz in lo_sweep at ff_cold. The frequency rises roughly with the square root of the array conductance, so the lowest codes give the largest steps, and ff with res_high_po low is the steepest corner. The always-on leg was lowered to 1.48 kohm, which moves code 0 up the curve while it stays under 2.2 GHz at ff, and the LSB leg was raised to 102 kohm. This costs top frequency at ss, which stays an open point.
