* ==============================================================================
* board_match.spice    lumped L match at the antenna port, loaded Q 15
* ==============================================================================

* Series L from the 50 ohm port and shunt C at rf_in. The shunt C and the
* mixer's own input capacitance resonate the series L at 2.44 GHz.
*
* Both parts carry their loss at 2.44 GHz as a series resistor: a 0402
* wire-wound inductor with a Q of 30 (746 ohm of reactance, 24.9 ohm) and a
* C0G capacitor with a Q of 100 (1194 ohm of reactance, 11.9 ohm).
.param lmatch = 48.66n
.param cboard = 54.6f
.param rl_loss = {2*3.14159265*2.44e9*lmatch/30}
.param rc_loss = {1/(2*3.14159265*2.44e9*cboard*100)}

.subckt board_match port rf_in vss
Lser   port lser_r {lmatch}
Rser   lser_r rf_in {rl_loss}
Cshunt rf_in cshunt_r {cboard}
Rshunt cshunt_r vss {rc_loss}
.ends board_match
