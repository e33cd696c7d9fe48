bias reference start-up
* ==============================================================================
* bias_startup.sp      bias start-up from a supply ramp
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply ramp from 0 V in 1 us
* ------------------------------------------------------------------------------

vdd   vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias 10u
xbias vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

.control
set num_threads=1
save vdd nb_if vb_det
tran 2n 6u

* Ready is the last time nb_if lies outside 2% of its final value, taken from
* the moment the supply reaches 90%.
let final = v(nb_if)[length(v(nb_if))-1]
let error = abs(v(nb_if) - final) - 0.02*final
let supply_at = -1
let settle_at = -1
let level = 0.9*v(vdd)[length(v(vdd))-1]
meas tran supply_at when v(vdd)=level rise=1
meas tran settle_at when error=0 fall=last
let bias_ready_ns = (settle_at - supply_at)*1e9
if bias_ready_ns < 0
  let bias_ready_ns = 0
end
echo "bias_ready_ns = $&bias_ready_ns"
echo "nb_if_final_v = $&final"
.endc
.end
