lo_leak -- LO at the IF amplifier's first gates with no carrier
* ==============================================================================
* lo_leak.sp           LO feedthrough into IF stage 1
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/board_match.spice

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
cw_lo_p    lo_p 0 10f
cw_lo_n    lo_n 0 10f
cw_if_p    if_p 0 8f
cw_if_n    if_n 0 8f

* ------------------------------------------------------------------------------
* Ring at code 256 through kit inverters, started apart
* ------------------------------------------------------------------------------

Xhigh  0    0 0 vdd vdd high sky130_fd_sc_hd__inv_1
Xlow   vdd  0 0 vdd vdd low  sky130_fd_sc_hd__inv_1
Xc8    low  0 0 vdd vdd c8   sky130_fd_sc_hd__inv_1
Xc7    high 0 0 vdd vdd c7   sky130_fd_sc_hd__inv_1
Xc6    high 0 0 vdd vdd c6   sky130_fd_sc_hd__inv_1
Xc5    high 0 0 vdd vdd c5   sky130_fd_sc_hd__inv_1
Xc4    high 0 0 vdd vdd c4   sky130_fd_sc_hd__inv_1
Xc3    high 0 0 vdd vdd c3   sky130_fd_sc_hd__inv_1
Xc2    high 0 0 vdd vdd c2   sky130_fd_sc_hd__inv_1
Xc1    high 0 0 vdd vdd c1   sky130_fd_sc_hd__inv_1
Xc0    high 0 0 vdd vdd c0   sky130_fd_sc_hd__inv_1
Xlogic lo_div 0 0 vdd vdd lo_div_b sky130_fd_sc_hd__inv_1
.ic v(xring.a0)=0 v(xring.b0)={vdd}

.control
set num_threads=1
* lo_clk rises through 0.9 V at every corner supply
save v(xifamp.in_p) v(xifamp.in_n) v(lo_clk)
tran 10p 40n 0 10p
let gate = v(xifamp.in_p) - v(xifamp.in_n)
meas tran gate_max max gate from=20n to=40n
meas tran gate_min min gate from=20n to=40n
meas tran lo_rise1 when v(lo_clk)=0.9 rise=10 td=20n
meas tran lo_rise2 when v(lo_clk)=0.9 rise=30 td=20n
let lo_leak_mv = (gate_max - gate_min) / 2 * 1000
let f_lo_mhz = 20 / (lo_rise2 - lo_rise1) / 1e6
echo "lo_leak_mv = $&lo_leak_mv"
echo "f_lo_mhz = $&f_lo_mhz"
.endc

.end
