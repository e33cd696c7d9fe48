# Slicer polarity and hysteresis

The first slicer took its output stage from the wrong side of the load, so data was high without a carrier, and its cross-coupled loads were 1.33 times the diode loads, which gave 60 mV of hysteresis. The output stage's gates were swapped and the ratio was cut to 1.1, which gives 18 to 22 mV at every corner.

Shown by a slow ramp on env at the slicer alone at tt (schematic), made before the envdet_step testbench existed. The present figures come from envdet_step at all five corners (schematic).
