# Stack current spread by a narrow replica

The transconductor replica was one 0.42 um finger, while the transconductor had 3.36 um fingers. The narrow-width effect differs between the two over the corners, so the stack current was 241 uA at ss_cold and 109 uA at ff_hot. The replica is now one finger of the same 0.84 um width as each of the 28 transconductor fingers, fed with 10 uA. The stack current is 160 uA at tt and 125 to 201 uA over the corners. The remaining spread comes from the mirrors and from the transconductor's lower drain voltage and is still open.

Run: rf_noise at ss_cold and ff_hot (schematic), figure gain_id_ua.
