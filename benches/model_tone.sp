model_tone -- small 25 MHz tone through the IF amplifier
* ==============================================================================
* model_tone.sp        IF amplifier transient for the model comparison
* ==============================================================================

.include __HEADER__
.include __NETLIST__

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* ------------------------------------------------------------------------------
* Mixer output, gated tone through 150 ohm a side at 0.35 V
* ------------------------------------------------------------------------------

vmix  mix_cm 0 0.35
vgate gate 0 pwl(0 0 __ON__ 0 __FULL__ 1)
vtone tone 0 sin(0 __HALF_PEAK__ __TONE_HZ__)
bsigp src_p mix_cm v = v(gate)*v(tone)
bsign src_n mix_cm v = -v(gate)*v(tone)
rsrcp src_p if_p 150
rsrcn src_n if_n 150

* ------------------------------------------------------------------------------
* Amplifier with the detector as its load
* ------------------------------------------------------------------------------

xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet

.control
set num_threads=1
save src_p src_n out_p out_n
tran __STEP__ __STOP__ 0 __STEP__
let source = v(src_p) - v(src_n)
let output = v(out_p) - v(out_n)
wrdata tone.txt source output
.endc
.end
