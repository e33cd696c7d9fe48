g_loop_fast: loop gain of the node g servo in its start-up phases
* ==============================================================================
* g_loop_fast.sp       servo loop margin in each start-up phase
* ==============================================================================

.include mixer_bench.inc

* The helpers are included here because signoff inserts only the cells that
* a deck instantiates, and this deck wires the helpers itself.
.include ../circuits/mixer.spice

* ------------------------------------------------------------------------------
* Start-up phase
* ------------------------------------------------------------------------------
* The bench holds the two timer capacitors instead of letting them charge.
*
*   phase   prime   timer       servo state
*   0       0       0           power-up, self-bias bypassed, full servo gain
*   1       vdd     0           settling, settling tail on
*   2 to 5  vdd     0.3 to 0.6  handover to the final loop (g_loop)
.param phase      = 0
.param prime_frac = {phase > 0.5 ? 1 : 0}
.param timer_frac = {phase < 1.5 ? 0 : 0.1*phase + 0.1}

Vdd    vdd 0 {vdd}
Ibias  vdd ibias 10u
Xbias  vdd 0 ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det bias
Vport  src 0 dc 0
Rport  src port 50
Xmatch port rf_in 0 board_match
Xlo    vdd 0 lo_p lo_n lo_static
Xifa vdd 0 if_p if_n vcm outp outn nb_if ifamp
Xdet vdd 0 outp outn env envr nb_det vb_det envdet

* mixer wired as its top, opened at the servo output
Xamp   vdd 0 rf_in in in out g pbias fast mixer_amp
Xcore  vdd 0 out g lo_p lo_n if_p if_n tg mixer_core
Xlocal vdd 0 nb_mix pb tg mixer_bias
Xservo vdd 0 g vg_ref pb tap timer prime fast mixer_servo
Vprime prime 0 {prime_frac*vdd}
Vtimer timer 0 {timer_frac*vdd}

* Tian probe
Vi     tap pbias dc 0 ac 0
Ii     0 tap dc 0 ac 0

.control
set num_threads=1
save tap i(Vi)
alter Vi acmag=1
alter Ii acmag=0
ac dec 20 10 1g
alter Vi acmag=0
alter Ii acmag=1
ac dec 20 10 1g
let loop = -1/(1 - 1/(2*(ac1.i(vi)*ac2.v(tap) - ac1.v(tap)*ac2.i(vi)) + ac1.v(tap) + ac2.i(vi)))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain = loop_mag[0]
print dc_gain

* margin at the first unity crossing
if vecmax(loop_mag) > 1
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_at find loop_deg when loop_mag=1 fall=1
  let ugf_mhz = ugf/1e6
  let phase_margin_deg = 180 + phase_at
  print ugf_mhz phase_margin_deg
else
  * No crossover means no loop, so no margin is printed and the row fails.
  echo "note: loop gain below 1 at every frequency, no crossover, no margin"
end
.endc
.end
