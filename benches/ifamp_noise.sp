ifamp input-referred noise
* ==============================================================================
* ifamp_noise.sp       IF amplifier input noise, 5 to 50 MHz
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* ------------------------------------------------------------------------------
* Mixer output, 150 ohm a side at 0.35 V
* ------------------------------------------------------------------------------

* The source resistors are set noiseless (noisy=0), so the figure holds the
* amplifier's own noise only. One source drives both sides through ideal
* splitters, because .noise refers to a single input.
vmix  mix_cm 0 0.35
vsig  diff 0 dc 0 ac 1
esigp src_p mix_cm diff 0 0.5
esign src_n mix_cm diff 0 -0.5
rsrcp src_p if_p 150 noisy=0
rsrcn src_n if_n 150 noisy=0

* ------------------------------------------------------------------------------
* Amplifier with the detector as its load
* ------------------------------------------------------------------------------

xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet

.control
set num_threads=1
noise v(out_p,out_n) vsig lin 226 5meg 50meg
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
setplot noise1
let noise_25m_nv = inoise_spectrum[100]*1e9
echo "noise_25m_nv = $&noise_25m_nv"
.endc
.end
