model_ac -- IF amplifier response for the receiver model
* ==============================================================================
* model_ac.sp          IF amplifier differential response, 10 kHz to 1 GHz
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
* Mixer output, 150 ohm a side at 0.35 V
* ------------------------------------------------------------------------------

vmix  mix_cm 0 0.35
vsigp src_p mix_cm dc 0 ac 0.5
vsign src_n mix_cm dc 0 ac -0.5
rsrcp src_p if_p 150
rsrcn src_n if_n 150

* ------------------------------------------------------------------------------
* Amplifier with the detector as its load
* ------------------------------------------------------------------------------

xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet

.control
set num_threads=1
save out_p out_n
ac dec __POINTS__ 10k 1g
let response = v(out_p) - v(out_n)
wrdata response.txt response
.endc
.end
