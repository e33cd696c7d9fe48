* ==============================================================================
* board_match.spice    lumped L match at the antenna port, loaded Q 15
* ==============================================================================

* Series L from the 50 ohm port and shunt C at rf_in. The shunt C and the
* mixer's own input capacitance resonate the series L at 2.44 GHz.
.param lmatch = 48.66n
.param cboard = 54.6f

.subckt board_match port rf_in vss
Lser   port rf_in {lmatch}
Cshunt rf_in vss {cboard}
.ends board_match
