* ==============================================================================
* mixer_bench.inc      bias, loads, board match and LO drive
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Board match
* ------------------------------------------------------------------------------
.include board_match.spice

* ------------------------------------------------------------------------------
* LO drive
* ------------------------------------------------------------------------------
* Two pulse sources in antiphase, each through 50 ohm and two kit inverters.
.param flo = 2.415g
.subckt lo_drive vdd vss lo_p lo_n
Vlp    ap vss pulse(0 {vdd} 0 40p 40p {0.5/flo-40p} {1/flo})
Vln    an vss pulse({vdd} 0 0 40p 40p {0.5/flo-40p} {1/flo})
Rlp    ap bp 50
Rln    an bn 50
Xp1    bp vss vss vdd vdd cp sky130_fd_sc_hd__inv_1
Xp2    cp vss vss vdd vdd lo_n sky130_fd_sc_hd__inv_4
Xn1    bn vss vss vdd vdd cn sky130_fd_sc_hd__inv_1
Xn2    cn vss vss vdd vdd lo_p sky130_fd_sc_hd__inv_4
.ends lo_drive

* Static LO for small-signal benches, both switches on.
.subckt lo_static vdd vss lo_p lo_n
Xp     vss vss vss vdd vdd lo_p sky130_fd_sc_hd__inv_4
Xn     vss vss vss vdd vdd lo_n sky130_fd_sc_hd__inv_4
.ends lo_static
