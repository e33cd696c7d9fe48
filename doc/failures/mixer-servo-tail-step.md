# Power-up tail switch-off kicked node g

The first undegenerated servo pairs (W=8, L=2, then W=16, L=1) had W=2, L=8 loads, and a 5 uA power-up tail switched directly by fast. When fast rose, node g stepped 50 to 64 mV away from vg_ref. With the first pair g_late was 64 mV and the ready time 1.35 to 1.57 us at tt and ss_hot. Three paths added up. The pair's gate charge and the drop of yb, coupled through the overlap capacitance of the reference device, pulled vg_ref down by about 19 mV, because vg_ref comes from 150 kohm with only wiring capacitance. The mirror load lagged the falling tail current, so ya dipped across the 7.5 kohm zero resistor. That dip raised the PMOS gate, and the falling gain stage output reached the transconductor gate through its 0.39 pF coupling and pushed node g up.

A 1 pF MIM capacitor now holds vg_ref at the servo. With 2 pF, vg_ref settled with a time constant near 0.3 us after power-up and node g trailed it (g_late 31.7 mV at ss_hot), and 0.5 pF still left 16.5 mV. The loads are W=4, L=4 so that yb swings less, and the power-up tail switch is driven through 100 kohm and 0.4 pF so that the tail fades over about 80 ns. g_late is now 10.6 to 14.2 mV over the corners.

Run: mix_start at tt and ss_hot for each step, with node g, vg_ref, ya, yb, the tail node and the transconductor gate saved (schematic).
