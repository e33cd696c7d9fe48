# Start-up measure passed a dead mixer

The first start-up measure took node g as ready once it stopped moving, and reported 337 ns at tt while node g had settled at 3 mV, 348 mV below vg_ref, because the mixer had not started (startup, tt, schematic). The measure now holds node g within 20 mV of vg_ref, and a record that never gets there reports its own length as a lower bound, so the row fails. The same run showed the mixer fault that the start-up aid in the mixer now fixes.
