startup -- bias, LO and node g from a supply ramp at 0 V
* ==============================================================================
* startup.sp           start-up of bias, ring and mixer servo
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supply ramp and bench current
* ------------------------------------------------------------------------------

.param ramp = 100n
Vdd    vdd   0 PWL(0 0 {ramp} {vdd})
Ibias  vdd   ibias PWL(0 0 {ramp} 10u)

* ------------------------------------------------------------------------------
* Blocks, ring at code 256 through kit inverters
* ------------------------------------------------------------------------------

xbias      vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det    bias
xmixer     vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref               mixer
xring      vdd 0 c8 c7 c6 c5 c4 c3 c2 c1 c0 lo_p lo_n lo_clk            ring
xprescaler vdd 0 lo_clk lo_div                                         prescaler
xifamp     vdd 0 if_p if_n vcm out_p out_n nb_if                       ifamp
xenvdet    vdd 0 out_p out_n env env_ref nb_det vb_det                 envdet
xslicer    vdd 0 env env_ref data pb_slc                               slicer
Rport      rf_in 0 50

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

.control
set num_threads=1
option klu
save v(vdd) v(nb_if) v(xmixer.g) v(vg_ref) v(lo_clk)

* The record ends 0.7 us after the supply, 0.23 us after the slowest corner is
* ready, and a block not settled by then fails the bench. The phases that
* follow are covered by mix_start, which runs without the ring. A 40 ps step
* moves lo_ready_ns by 20 ns, so the step stays at 20 ps.
tran 20p 800n uic
wrdata startup.txt v(vdd) v(nb_if) v(xmixer.g) v(vg_ref) v(lo_clk)
.endc

.end
