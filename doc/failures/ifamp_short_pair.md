# IF gain spread from short input devices

The first IF amplifier used input pairs of L = 0.15 um. Their output conductance (17 uS at ss_hot, 47 uS at ff_hot) shunted the 8 kohm loads, so the gain at 25 MHz ran from 41.7 dB at ff_hot to 48.5 dB at ss_hot, although gm times the load held within 1% over the corners. The input devices were lengthened to 0.3 um, which cuts their output conductance by a factor of 4 to 7, and the spread at 25 MHz fell to 2.7 dB.

Shown by an .ac run of the amplifier alone with 100 fF loads at ss_hot and ff_hot (schematic), made before the ifamp_ac testbench existed.
