* ==============================================================================
* mixer_bench.inc      bias fixture, board match and LO drive
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Bias fixture
* ------------------------------------------------------------------------------
* Stands in for the bias block, which does not exist yet: a 10 uA bench
* current into one N unit for nb_mix and a divider for vg_ref.
.subckt bias_fixture vdd vss nb_mix vg_ref
Ibias  vdd nb_mix 10u
XMn    nb_mix nb_mix vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
Rtop   vdd vg_ref 806k
Rbot   vg_ref vss 194k
Cref   vg_ref vss 1p
.ends bias_fixture

* ------------------------------------------------------------------------------
* Board match
* ------------------------------------------------------------------------------
* Series L from the 50 ohm port and shunt C at rf_in, loaded Q 15.
.param lmatch = 48.66n
.param cboard = 54.6f
.subckt board_match port rf_in vss
Lser   port rf_in {lmatch}
Cshunt rf_in vss {cboard}
.ends board_match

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
