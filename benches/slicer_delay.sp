slicer propagation delay
* ==============================================================================
* slicer_delay.sp      slicer delay for a detector-sized step
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supply, bias, amplifier at rest and detector
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
vss   vss 0 0
ibias vdd ibias 10u
vmix  mix_cm 0 0.35
rsrcp mix_cm if_p 150
rsrcn mix_cm if_n 150
xbias   vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias
xifamp  vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
xenvdet vdd 0 out_p out_n env env_ref nb_det vb_det envdet

* ------------------------------------------------------------------------------
* Step of 0.2 V above env_ref, 2 ns edges, through 10 kohm
* ------------------------------------------------------------------------------

vstep step 0 pwl(0 0 100n 0 102n 0.2 400n 0.2 402n 0)
estep step_env env_ref step 0 1
rstep step_env env_in 10k
xslicer vdd 0 env_in env_ref data pb_slc slicer
xload   data vss vss vdd vdd data_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save vdd data
tran 0.1n 700n

* Edges start at -1, which a failed search leaves in place.
let vmid = v(vdd)[0]/2
let rise_at = -1
let fall_at = -1
meas tran rise_at when v(data)=vmid rise=1
meas tran fall_at when v(data)=vmid fall=1
let delay_rise_ns = (rise_at - 101n)*1e9
let delay_fall_ns = (fall_at - 401n)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
