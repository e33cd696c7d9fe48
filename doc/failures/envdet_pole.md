# Detector pole too high

A 5 pF filter capacitor put the detector pole at 11.4 MHz at tt, well above the intended 5 MHz. It was raised to 9 pF, which gives 4.7 MHz at ss_cold, 6.4 MHz at tt and 9.2 MHz at ff_cold. A larger capacitor was not used because the slower fall of env would push the data edge toward the 200 ns limit (146 ns at ss_cold with 9 pF).

Shown by slicer_op at tt (schematic), which prints the pole as env_pole_mhz. The delay comes from envdet_step at ss_cold (schematic).
