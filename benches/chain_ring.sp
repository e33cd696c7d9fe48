chain_ring -- loaded ring at one code through the prescaler
* ==============================================================================
* chain_ring.sp        one searched code on the loaded ring
* ==============================================================================

.include __HEADER__
.include __NETLIST__
.include __PDK__/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include __CODE__

* ------------------------------------------------------------------------------
* Supply, bias and loads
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

__KICK__

* ------------------------------------------------------------------------------
* Frequency as the logic sees it, sixteen times that of lo_div
* ------------------------------------------------------------------------------

.control
set num_threads=1
option klu
save v(lo_div)

* Rise 3 after 12 ns comes by 44 ns down to 1.5 GHz, below the first code that
* the search tries at the slowest corner, and a later edge fails the measure.
tran 10p 48n 0 10p
meas tran t_first when v(lo_div)=__HALF__ rise=1 td=12n
meas tran t_last  when v(lo_div)=__HALF__ rise=3 td=12n
let f_mhz = 16 * 2 / (t_last - t_first) / 1e6
echo "f_mhz = $&f_mhz"
.endc

.end
