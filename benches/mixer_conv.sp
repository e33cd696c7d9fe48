mixer_conv: conversion gain, LO leakage and node g over a -50 dBm burst
* ==============================================================================
* mixer_conv.sp        mixer transient with the LO running
* ==============================================================================

.include mixer_bench.inc

Vdd    vdd 0 {vdd}
Vmix   vdd_mix 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias
Xlo    vdd 0 lo_p lo_n lo_drive

* -50 dBm available is 2 mV peak open circuit, burst from 200 ns
Vport  src 0 dc 0 sin(0 2m 2.44g 200n)
Rport  src port 50
Xmatch port rf_in 0 board_match
Xmix   vdd_mix 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref mixer
Xifa vdd 0 if_p if_n vcm outp outn nb_if ifamp
Xdet vdd 0 outp outn env envr nb_det vb_det envdet

.control
set num_threads=1
option klu
save if_p if_n xmix.in xmix.out xmix.g vg_ref i(Vmix)
* A 12 ps step moves every figure by under 1 % against 4 ps (ss_hot) and
* takes half the time.
tran 12p 1300n 100n 12p

let flo = 2.415e9
let frf = 2.44e9
let fif = 25e6
let vif = v(if_p) - v(if_n)
let gerr = abs(v(xmix.g) - v(vg_ref))

* LO leakage before the burst, 193 LO periods
let leak_c = vif*cos(2*pi*flo*time)
let leak_s = vif*sin(2*pi*flo*time)
meas tran leak_ci integ leak_c from=110n to=189.917n
meas tran leak_si integ leak_s from=110n to=189.917n
let lo_leak_mv = 2e3*sqrt(leak_ci^2 + leak_si^2)/(193/flo)

* IF and RF amplitudes over four IF periods in the burst
let if_c = vif*cos(2*pi*fif*time)
let if_s = vif*sin(2*pi*fif*time)
let in_c = v(xmix.in)*cos(2*pi*frf*time)
let in_s = v(xmix.in)*sin(2*pi*frf*time)
let out_c = v(xmix.out)*cos(2*pi*frf*time)
let out_s = v(xmix.out)*sin(2*pi*frf*time)
meas tran if_ci integ if_c from=360n to=520n
meas tran if_si integ if_s from=360n to=520n
meas tran in_ci integ in_c from=360n to=520n
meas tran in_si integ in_s from=360n to=520n
meas tran out_ci integ out_c from=360n to=520n
meas tran out_si integ out_s from=360n to=520n
let if_mv_peak = 2e3*sqrt(if_ci^2 + if_si^2)/160n
let vin_mv_peak = 2e3*sqrt(in_ci^2 + in_si^2)/160n
let vout_mv_peak = 2e3*sqrt(out_ci^2 + out_si^2)/160n

* conversion gain is taken from the gain stage input
let conv_gain_db = 20*log10(if_mv_peak/vin_mv_peak)
let rf_gain_db = 20*log10(vout_mv_peak/vin_mv_peak)

* node g over the burst, which peaks near 800 ns, and mixer supply current
meas tran g_burst max gerr from=300n to=1300n
let g_burst_mv = g_burst*1e3
meas tran idd avg i(Vmix) from=360n to=520n
let idd_ua = -idd*1e6
print lo_leak_mv if_mv_peak vin_mv_peak vout_mv_peak conv_gain_db rf_gain_db g_burst_mv idd_ua
.endc
.end
