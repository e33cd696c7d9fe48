model_det -- limiter, detector and slicer for the receiver model
* ==============================================================================
* model_det.sp         limiting burst, detector step and slicer trip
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
* Mixer output, limiting 25 MHz burst through 150 ohm a side
* ------------------------------------------------------------------------------

vmix  mix_cm 0 0.35
vgate gate 0 pwl(0 0 __ON__ 0 __FULL__ 1 __OFF__ 1 __GONE__ 0)
vtone tone 0 sin(0 __HALF_PEAK__ __TONE_HZ__)
bsigp src_p mix_cm v = v(gate)*v(tone)
bsign src_n mix_cm v = -v(gate)*v(tone)
rsrcp src_p if_p 150
rsrcn src_n if_n 150

* ------------------------------------------------------------------------------
* Receive path
* ------------------------------------------------------------------------------

* The probe source has no transient value, so it only serves the .ac of the
* impedance at env.
xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet
xslicer vdd 0 env env_ref data pb_slc slicer
iprobe  0 env dc 0 ac 1

* ------------------------------------------------------------------------------
* Second slicer on a slow ramp above env_ref
* ------------------------------------------------------------------------------

vramp ramp 0 pwl(0 0 __RAMP_TOP__ __RAMP_V__ __STOP__ 0)
eramp ramp_env env_ref ramp 0 1
rramp ramp_env env_probe 10k
xprobe vdd 0 env_probe env_ref data_probe pb_slc slicer

.control
set num_threads=1

* detector pole, where the impedance at env falls 3 dB below its low value
op
ac dec 40 100k 100meg
let zenv = mag(v(env))
let zlow = zenv[0]
let env_pole = -1
meas ac env_pole when zenv=zlow/sqrt(2) fall=1
let det_pole_mhz = env_pole/1e6
echo "det_pole_mhz = $&det_pole_mhz"

save vdd env env_ref out_p out_n data data_probe env_probe
tran __STEP__ __STOP__
let step = v(env) - v(env_ref)
let output = v(out_p) - v(out_n)
let vdd_v = v(vdd)[0]
echo "vdd_v = $&vdd_v"
wrdata det.txt step output v(data) v(data_probe) v(env_probe)-v(env_ref)
.endc
.end
