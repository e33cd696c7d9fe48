# Ring top code too slow at the slow corners

The first ring used 1.5/3 um stage inverters, a 150 kohm LSB leg and a 2.3 kohm always-on leg. Code 511 reached only 3145 MHz at the typical corner (prescaler_range, tt, schematic), because the leg switches, the LO buffers and the prescaler input cost more speed than an estimate with ideal supply resistors had shown. That left the top code well below 2.6 GHz at ss. The stage inverters were raised to 2.5/5 um and the LSB leg lowered to 90 kohm with the switches scaled to match, which lifted code 511 at ss_cold to 2533 MHz in a static-code transient (schematic).
