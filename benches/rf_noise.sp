rf_noise: noise figure of the RF gain stage from the 50 ohm port
* ==============================================================================
* rf_noise.sp          gain stage noise figure and operating point
* ==============================================================================

.include mixer_bench.inc

Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* The noise figure is defined with the source at 290 K, but the port resistor
* makes its noise at the corner's temperature. Copy a's port resistor is noisy
* and copy b's is noiseless, so total_b is the output noise without the port,
* total_a - total_b is the port's part at T, and F = 1 + total_b/(total_a -
* total_b) * T/290 K.
Vpa    src_a 0 dc 0 ac 1
Rpa    src_a port_a 50
Xmat_a port_a rf_a 0 board_match
Xlo_a  vdd 0 lop_a lon_a lo_static
Xmix_a vdd 0 rf_a lop_a lon_a ifp_a ifn_a nb_mix vg_ref mixer
Xifa_a vdd 0 ifp_a ifn_a vcm outp_a outn_a nb_if ifamp
Xdet_a vdd 0 outp_a outn_a env_a envr_a nb_det vb_det envdet

Vpb    src_b 0 dc 0 ac 1
Rpb    src_b port_b 50 noisy=0
Xmat_b port_b rf_b 0 board_match
Xlo_b  vdd 0 lop_b lon_b lo_static
Xmix_b vdd 0 rf_b lop_b lon_b ifp_b ifn_b nb_mix vg_ref mixer
Xifa_b vdd 0 ifp_b ifn_b vcm outp_b outn_b nb_if ifamp
Xdet_b vdd 0 outp_b outn_b env_b envr_b nb_det vb_det envdet

.control
set num_threads=1
save xmix_a.g vg_ref xmix_a.out xmix_a.pbias ifp_a xmix_a.xcore.sw
save @m.xmix_a.xamp.xmn.msky130_fd_pr__nfet_01v8[id]

* operating point and stack voltages
op
let gain_id_ua = @m.xmix_a.xamp.xmn.msky130_fd_pr__nfet_01v8[id]*1e6
let g_error_mv = abs(v(xmix_a.g) - v(vg_ref))*1e3
let out_v = v(xmix_a.out)
let pmos_gate_v = v(xmix_a.pbias)
let g_v = v(xmix_a.g)
let if_v = v(ifp_a)
let sw_v = v(xmix_a.xcore.sw)
print gain_id_ua g_error_mv out_v pmos_gate_v g_v if_v sw_v

* noise at 2.44 GHz
save onoise_spectrum
noise v(xmix_a.out) Vpa lin 1 2.44g 2.44g
noise v(xmix_b.out) Vpb lin 1 2.44g 2.44g
let total_a = noise1.onoise_spectrum^2
let total_b = noise2.onoise_spectrum^2
let port_k = @rpa[temp] + 273.15
let nf_db = 10*log10(1 + total_b/(total_a - total_b)*port_k/290)
print nf_db
.endc
.end
