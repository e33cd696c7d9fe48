lo_leak -- LO at the IF amplifier's first gates with no carrier
* ==============================================================================
* lo_leak.sp           LO feedthrough into IF stage 1
* ==============================================================================

.include __HEADER__
.include __NETLIST__
.include __PDK__/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include __ROOT__/benches/board_match.spice
.include __CODE__

* ------------------------------------------------------------------------------
* Supply, bias and the receiver front with the port idle
* ------------------------------------------------------------------------------

Vdd        vdd 0 {vdd}
Ibias      vdd ibias 10u
xbias      vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det    bias
Rport      port 0 50
xmatch     port rf_in 0 board_match
xmixer     vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref               mixer
xring      vdd 0 c8 c7 c6 c5 c4 c3 c2 c1 c0 lo_p lo_n lo_clk            ring
xprescaler vdd 0 lo_clk lo_div                                         prescaler
xifamp     vdd 0 if_p if_n vcm out_p out_n nb_if                       ifamp
xenvdet    vdd 0 out_p out_n env env_ref nb_det vb_det                 envdet
xslicer    vdd 0 env env_ref data pb_slc                               slicer
Xlogic     lo_div 0 0 vdd vdd lo_div_b                                 sky130_fd_sc_hd__inv_1
cw_lo_p    lo_p 0 10f
cw_lo_n    lo_n 0 10f
cw_if_p    if_p 0 8f
cw_if_n    if_n 0 8f

* ring started from opposite phases
.ic v(xring.a0)=0 v(xring.b0)={vdd}

* ------------------------------------------------------------------------------
* Peak differential LO at stage 1 and the LO frequency
* ------------------------------------------------------------------------------

.control
set num_threads=1
option klu
save v(xifamp.in_p) v(xifamp.in_n) v(lo_clk)
tran 10p 40n 0 10p
let gate = v(xifamp.in_p) - v(xifamp.in_n)
meas tran gate_max max gate from=20n to=40n
meas tran gate_min min gate from=20n to=40n
meas tran lo_rise1 when v(lo_clk)=__HALF__ rise=10 td=20n
meas tran lo_rise2 when v(lo_clk)=__HALF__ rise=30 td=20n
let lo_leak_mv = (gate_max - gate_min) / 2 * 1000
let f_lo_mhz = 20 / (lo_rise2 - lo_rise1) / 1e6
echo "lo_leak_mv = $&lo_leak_mv"
echo "f_lo_mhz = $&f_lo_mhz"
.endc

.end
