detector step against slicer trip
* ==============================================================================
* envdet_step.sp       detector step and slicer trip
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* ------------------------------------------------------------------------------
* Mixer output, 25 MHz burst of 10 mV peak differential
* ------------------------------------------------------------------------------

* The burst is gated by a PWL envelope with 20 ns edges, on from 1.0 to 2.5 us.
vmix  mix_cm 0 0.35
vgate gate 0 pwl(0 0 1u 0 1.02u 1 2.5u 1 2.52u 0)
vtone tone 0 sin(0 5m 25meg)
bsigp src_p mix_cm v = v(gate)*v(tone)
bsign src_n mix_cm v = -v(gate)*v(tone)
rsrcp src_p if_p 150
rsrcn src_n if_n 150

* ------------------------------------------------------------------------------
* Receive path
* ------------------------------------------------------------------------------

xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet
xslicer vdd 0 env env_ref data pb_slc slicer

* ------------------------------------------------------------------------------
* Slicer alone on a slow ramp
* ------------------------------------------------------------------------------

* A second slicer sees env_ref plus a ramp of 0.11 V/us through 10 kohm, up to
* 0.2 V and back. Its trips are read as the ramp values where its output moves.
vramp ramp 0 pwl(0 0 1.75u 0.2 3.5u 0)
eramp ramp_env env_ref ramp 0 1
rramp ramp_env env_probe 10k
xprobe vdd 0 env_probe env_ref data_probe pb_slc slicer

.control
set num_threads=1
save vdd env env_ref data env_probe data_probe xslicer.tail
* A 1 ns cap gives 40 points a tone period. Against a 0.2 ns cap every figure
* at tt moved by less than 0.6% and the run took a third of the time.
tran 1n 3.5u

let step = v(env) - v(env_ref)
meas tran quiet avg step from=0.6u to=0.95u
meas tran carrier avg step from=2.1u to=2.45u
let step_v = carrier - quiet
echo "step_v = $&step_v"

* Slicer tail headroom over the limiting burst, where XMB takes the whole tail
* current through the threshold resistor and the tail node rises
let headroom = v(vdd) - v(xslicer.tail)
meas tran tail_burst min headroom from=1.05u to=2.5u
let tail_burst_v = tail_burst
echo "tail_burst_v = $&tail_burst_v"

* Trip and delays start at -1, which a failed search leaves in place.
let vmid = v(vdd)[0]/2
let probe = v(env_probe) - v(env_ref)
let trip = -1
let trip_down = -1
let rise_at = -1
let fall_at = -1
meas tran trip find probe when v(data_probe)=vmid rise=1
meas tran trip_down find probe when v(data_probe)=vmid fall=1
meas tran rise_at when v(data)=vmid rise=1
meas tran fall_at when v(data)=vmid fall=1
let trip_v = trip
let step_ratio = step_v/trip_v
let rise_ns = (rise_at - 1u)*1e9
let fall_ns = (fall_at - 2.5u)*1e9
echo "trip_v = $&trip_v"
echo "step_ratio = $&step_ratio"
let hysteresis_mv = (trip - trip_down)*1000
echo "hysteresis_mv = $&hysteresis_mv"
echo "data_rise_ns = $&rise_ns"
echo "data_fall_ns = $&fall_ns"
.endc
.end
