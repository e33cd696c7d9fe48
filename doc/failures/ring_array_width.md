# Major-carry step from mixed resistor widths

Bits 0 to 5 of the array used 0.35 um res_high_po and bits 6 to 8 used 1.41 um units. At ff the kit narrows poly by a fixed amount, which raises the narrow legs more than the wide ones, so bit 6 outweighed bits 0 to 5 and the step from code 63 to 64 was 28.4 MHz (lo_sweep, ff_cold, schematic). Bits 6 to 8 are now built from parallel copies of the 0.35 um bit 5 leg, so every switched leg shares one width and the weights track over corners.
