rf_input: input admittance and S11 of the mixer at 2.44 GHz
* ==============================================================================
* rf_input.sp          mixer input capacitance and match
* ==============================================================================

.include mixer_bench.inc

Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias

* chip alone, rf_in held at DC 0 as by the board inductor
Vin    rf_a 0 dc 0 ac 1
Xlo_a  vdd 0 lop_a lon_a lo_static
Xmix_a vdd 0 rf_a lop_a lon_a ifp_a ifn_a nb_mix vg_ref mixer
Xifa_a vdd 0 ifp_a ifn_a vcm outp_a outn_a nb_if ifamp
Xdet_a vdd 0 outp_a outn_a env_a envr_a nb_det vb_det envdet

* chip with the board match, 1 V open-circuit source
Vport  src 0 dc 0 ac 1
Rport  src port 50
Xmatch port rf_b 0 board_match
Xlo_b  vdd 0 lop_b lon_b lo_static
Xmix_b vdd 0 rf_b lop_b lon_b ifp_b ifn_b nb_mix vg_ref mixer
Xifa_b vdd 0 ifp_b ifn_b vcm outp_b outn_b nb_if ifamp
Xdet_b vdd 0 outp_b outn_b env_b envr_b nb_det vb_det envdet

.control
set num_threads=1
save rf_a port i(Vin) xmix_b.in xmix_b.out rf_b
ac lin 1 2.44g 2.44g
let yin = -i(Vin)/v(rf_a)
let cin = imag(yin)/(2*pi*2.44e9)
let rin = 1/real(yin)
let s11 = 2*v(port) - 1
let cin_ff = real(cin)*1e15
let rin_kohm = real(rin)*1e-3
let s11_db = db(s11)
let vin_gain = mag(v(xmix_b.in))
let rf_gain = mag(v(xmix_b.out)/v(xmix_b.in))
let rf_phase = 180/pi*cph(v(xmix_b.out)/v(xmix_b.in))
print cin_ff rin_kohm s11_db vin_gain rf_gain rf_phase
.endc
.end
