model_front -- front-end conversion gain for the receiver model
* ==============================================================================
* model_front.sp       port to IF conversion, short transient
* ==============================================================================

.include __HEADER__
.include __NETLIST__
.include __ROOT__/benches/mixer_bench.inc

* ------------------------------------------------------------------------------
* Supply, bias and LO
* ------------------------------------------------------------------------------

Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias
Xlo    vdd 0 lo_p lo_n lo_drive

* ------------------------------------------------------------------------------
* Port, 50 ohm source on from the start
* ------------------------------------------------------------------------------

Vport  src 0 dc 0 sin(0 __PORT_PEAK__ __RF_HZ__)
Rport  src port 50
Xmatch port rf_in 0 board_match

* ------------------------------------------------------------------------------
* Mixer loaded by the IF amplifier and detector
* ------------------------------------------------------------------------------

Xmix   vdd 0 rf_in lo_p lo_n if_p if_n nb_mix vg_ref mixer
Xifa   vdd 0 if_p if_n vcm outp outn nb_if ifamp
Xdet   vdd 0 outp outn env envr nb_det vb_det envdet

.control
set num_threads=1
save if_p if_n xmix.in
tran __STEP__ __STOP__ 0 __STEP__
let vif = v(if_p) - v(if_n)
wrdata front.txt vif v(xmix.in)
.endc
.end
