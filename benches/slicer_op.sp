slicer operating point
* ==============================================================================
* slicer_op.sp         slicer tail headroom and block currents
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies, one a block
* ------------------------------------------------------------------------------

vdd    vdd     0 {vdd}
vss    vss     0 0
vbias  vdd vdd_bias   0
vifamp vdd vdd_ifamp  0
venv   vdd vdd_envdet 0
vslc   vdd vdd_slicer 0
ibias  vdd ibias 10u

* ------------------------------------------------------------------------------
* Bias, amplifier at rest, detector and slicer
* ------------------------------------------------------------------------------

vmix  mix_cm 0 0.35
rsrcp mix_cm if_p 150
rsrcn mix_cm if_n 150
xbias   vdd_bias   0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias
xifamp  vdd_ifamp  0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd_envdet 0 out_p out_n env env_ref nb_det vb_det envdet
xslicer vdd_slicer 0 env env_ref data pb_slc slicer
xload   data vss vss vdd vdd data_load sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Probe for the detector filter pole
* ------------------------------------------------------------------------------

iprobe 0 env dc 0 ac 1

.control
set num_threads=1
op
let tail_v = v(vdd) - v(xslicer.tail)
echo "tail_v = $&tail_v"
let bias_ua   = i(vbias)*1e6
let ifamp_ua  = i(vifamp)*1e6
let envdet_ua = i(venv)*1e6
let slicer_ua = i(vslc)*1e6
echo "bias_ua = $&bias_ua"
echo "ifamp_ua = $&ifamp_ua"
echo "envdet_ua = $&envdet_ua"
echo "slicer_ua = $&slicer_ua"
echo "vcm_v = $&v(vcm)"
echo "vg_ref_v = $&v(vg_ref)"
echo "vb_det_v = $&v(vb_det)"
echo "env_v = $&v(env)"
echo "env_ref_v = $&v(env_ref)"
echo "data_v = $&v(data)"

* The pole is where the impedance at env falls 3 dB below its low-frequency
* value, read above the coupling poles.
ac dec 40 100k 100meg
let zenv = mag(v(env))
let zlow = zenv[0]
let env_pole = -1
meas ac env_pole when zenv=zlow/sqrt(2) fall=1
let env_pole_mhz = env_pole/1e6
echo "env_pole_mhz = $&env_pole_mhz"
.endc
.end
