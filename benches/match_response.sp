match_response: board match and gain stage against RF frequency
* ==============================================================================
* match_response.sp    front-end response from 2.1 to 2.8 GHz
* ==============================================================================

.include mixer_bench.inc

Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* ------------------------------------------------------------------------------
* Port, match and mixer with its loads
* ------------------------------------------------------------------------------

* 1 V open-circuit source, static LO with both switches on
Vport  src 0 dc 0 ac 1
Rport  src port 50
Xmatch port rf_in 0 board_match
Xlo    vdd 0 lo_p lo_n lo_static
Xmix   vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref mixer
Xifamp vdd 0 if_p if_n vcm out_p out_n nb_if ifamp
Xdet   vdd 0 out_p out_n env env_ref nb_det vb_det envdet

.control
set num_threads=1
save xmix.out
ac lin 701 2.10g 2.80g
let response = v(xmix.out)
wrdata match_response.txt response
meas ac response_2440 find vm(xmix.out) at=2.44g
.endc
.end
