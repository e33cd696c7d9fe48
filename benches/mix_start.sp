mix_start: node g settling of the mixer from a supply ramp
* ==============================================================================
* mix_start.sp         mixer start-up from a 100 ns supply ramp
* ==============================================================================

.include mixer_bench.inc

* supply and bias current ramp together, 90 % at 90 ns
.param ramp = 100n
Vdd    vdd    0 PWL(0 0 {ramp} {vdd})
Ibias  vdd    ibias PWL(0 0 {ramp} 10u)
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det    bias

* mixer with its match, static LO and IF load
Rport  port   0 50
Xmatch port rf_in 0 board_match
Xlo    vdd 0 lo_p lo_n lo_static
Xmixer vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref               mixer
Xifamp vdd 0 if_p if_n vcm out_p out_n nb_if                       ifamp

.control
set num_threads=1
save v(xmixer.g) v(vg_ref)

* The run lasts 8 us so that it covers the end of the servo's fast mode.
tran 2n 8u uic

let g_error = abs(v(xmixer.g) - v(vg_ref))
let supply_ready = 90e-9
meas tran g_end find g_error at=8u
let g_end_mv = g_end*1e3

* settling time from the supply at 90 %
let g_ready_ns = 8000
if g_end_mv < 20
  meas tran last_exit when g_error=0.02 cross=last
  let g_ready_ns = (last_exit - supply_ready)*1e9
end
meas tran g_late max g_error from=1.09u to=8u
let g_late_mv = g_late*1e3
print g_ready_ns g_late_mv g_end_mv
.endc
.end
