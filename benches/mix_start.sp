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
save v(vdd) v(xmixer.g) v(vg_ref) v(xmixer.fast) v(xmixer.timer)

* The record runs to 12 us so that the timer passes 70 % of the supply at
* every corner, after which the servo is within a few percent of its final loop.
tran 2n 12u uic

let g_error = abs(v(xmixer.g) - v(vg_ref))
let supply_ready = 90e-9
let fast_frac = v(xmixer.fast)/(v(vdd) + 1e-3)
let timer_frac = v(xmixer.timer)/(v(vdd) + 1e-3)
meas tran g_end find g_error at=12u
let g_end_mv = g_end*1e3

* mode changes
let power_up_end_us = 12
let settling_end_us = 12
let fast_rise = 0
let timer_rise = 0
meas tran fast_rise when fast_frac=0.5 rise=1 from=100n
if fast_rise > 0
  let power_up_end_us = fast_rise*1e6
end
meas tran timer_rise when timer_frac=0.7 rise=1 from=100n
if timer_rise > 0
  let settling_end_us = timer_rise*1e6
end

* settling time from the supply at 90 %
let g_ready_ns = 12000
if g_end_mv < 20
  meas tran last_exit when g_error=0.02 cross=last
  let g_ready_ns = (last_exit - supply_ready)*1e9
end

* Largest error from 800 ns after the supply reached 90 % to the end. A
* record in which the timer never passes 70 % does not cover the last mode
* change, so it reports 1000 mV.
meas tran g_late max g_error from=0.89u to=12u
let g_late_mv = g_late*1e3
if settling_end_us > 11.9
  echo "note: timer below 70 % of the supply at the end of the record"
  let g_late_mv = 1000
end
print g_ready_ns g_late_mv g_end_mv power_up_end_us settling_end_us
.endc
.end
