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

* Lowest voltage across a tail source over the five stages
let tail_min_v = 10
foreach stage 1 2 3 4 5
  let tail_p = v(xifamp.x{$stage}.src_p)
  let tail_n = v(xifamp.x{$stage}.src_n)
  if tail_p < tail_min_v
    let tail_min_v = tail_p
  end
  if tail_n < tail_min_v
    let tail_min_v = tail_n
  end
end
echo "tail_min_v = $&tail_min_v"
.endc
.end
