lo_swing -- LO tap levels and duty cycle at the corner's code
* ==============================================================================
* lo_swing.sp          loaded ring taps at one code
* ==============================================================================

.include __HEADER__
.include __NETLIST__
.include __PDK__/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include __CODE__

* ------------------------------------------------------------------------------
* Supply, bias and the real loads of every tap
* ------------------------------------------------------------------------------

Vdd      vdd 0 {vdd}
Ibias    vdd ibias 10u
xbias    vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det            bias
xmixer   vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref                        mixer
Rport    rf_in 0 50
Rif_p    if_p 0 1g
Rif_n    if_n 0 1g
xring    vdd 0 c8 c7 c6 c5 c4 c3 c2 c1 c0 lo_p lo_n lo_clk                     ring
xdivider vdd 0 lo_clk lo_div                                                  prescaler
Xclock   lo_div 0 0 vdd vdd lo_div_b sky130_fd_sc_hd__inv_1
cw_lo_p  lo_p   0 10f
cw_lo_n  lo_n   0 10f
cw_div   lo_div 0 8f

* ring started from opposite phases
.ic v(xring.a0)=0 v(xring.b0)={vdd}

* ------------------------------------------------------------------------------
* Taps after the ring has settled
* ------------------------------------------------------------------------------

.control
set num_threads=1
option klu
save v(lo_p) v(lo_n) v(lo_clk)
tran __STEP__ __STOP__ __START__ __STEP__
wrdata taps.txt v(lo_p) v(lo_n) v(lo_clk)
.endc

.end
