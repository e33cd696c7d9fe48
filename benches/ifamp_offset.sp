ifamp output offset
* ==============================================================================
* ifamp_offset.sp      IF amplifier differential output offset
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* ------------------------------------------------------------------------------
* Mixer output, 150 ohm a side at 0.35 V, no signal
* ------------------------------------------------------------------------------

vmix  mix_cm 0 0.35
rsrcp mix_cm if_p 150
rsrcn mix_cm if_n 150

* ------------------------------------------------------------------------------
* Amplifier with the detector as its load
* ------------------------------------------------------------------------------

xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet

.control
set num_threads=1
op
let offset_mv = 1000*abs(v(out_p)-v(out_n))
echo "offset_mv = $&offset_mv"

* Lowest voltage across a tail source over the five stages. The nets are named
* one by one, so they can be found in the extracted netlist too.
let tails = unitvec(10)
let tails[0] = v(xifamp.x1.src_p)
let tails[1] = v(xifamp.x1.src_n)
let tails[2] = v(xifamp.x2.src_p)
let tails[3] = v(xifamp.x2.src_n)
let tails[4] = v(xifamp.x3.src_p)
let tails[5] = v(xifamp.x3.src_n)
let tails[6] = v(xifamp.x4.src_p)
let tails[7] = v(xifamp.x4.src_n)
let tails[8] = v(xifamp.x5.src_p)
let tails[9] = v(xifamp.x5.src_n)
let tail_min_v = vecmin(tails)
echo "tail_min_v = $&tail_min_v"
.endc
.end
