# Slow start-up of the constant-gm core

The first start-up device had its gate on nb_mix and its source on nb_if, so its drive faded as nb_if rose. At ss_cold the core crept up for about a microsecond and settled 968 ns after the supply reached 90%, which left no margin to the 1000 ns start-up row. It was replaced by an inverter on nb_if, pulled up by 1.25 uA of bench current, that drives a pull-down on pcore until the core runs. The bias now settles before the supply ramp ends at every corner.

Shown by bias_startup at ss_cold (schematic).
