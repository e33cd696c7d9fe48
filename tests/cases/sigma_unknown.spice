* ==============================================================================
* sigma_unknown.spice  instance of a subcircuit that is not given
* ==============================================================================

.subckt top a y vdd vss
XS1 a y vdd vss missing_stage wn=1
.ends top
