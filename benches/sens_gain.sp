sens_gain -- front-end gain from the port to the IF output
* ==============================================================================
* sens_gain.sp         port to IF gain for the sensitivity estimate
* ==============================================================================

.include mixer_bench.inc

Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias
Xlo    vdd 0 lo_p lo_n lo_drive

* -50 dBm available, 2 mV peak open circuit, on from the start
Vport  src 0 dc 0 sin(0 2m 2.44g)
Rport  src port 50
Xmatch port rf_in 0 board_match
Xmix   vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref mixer
Xifa   vdd 0 if_p if_n vcm outp outn nb_if ifamp
Xdet   vdd 0 outp outn env envr nb_det vb_det envdet

.control
set num_threads=1
option klu
save if_p if_n
* A 12 ps step moves the IF amplitude by under 1 % against 4 ps, as in
* mixer_conv, for a third of the time.
tran 12p 260n 0 12p

* IF amplitude over four IF periods once the match has rung up
let fif = 25e6
let vif = v(if_p) - v(if_n)
let if_c = vif*cos(2*pi*fif*time)
let if_s = vif*sin(2*pi*fif*time)
meas tran if_ci integ if_c from=100n to=260n
meas tran if_si integ if_s from=100n to=260n
let if_mv_peak = 2e3*sqrt(if_ci^2 + if_si^2)/160n
echo "if_mv_peak = $&if_mv_peak"
.endc
.end
