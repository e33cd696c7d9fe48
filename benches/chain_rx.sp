chain_rx -- whole receiver decoding 0 1011 0 from the antenna port
* ==============================================================================
* chain_rx.sp          whole receiver transient at the searched code
* ==============================================================================

.include __HEADER__
.include __NETLIST__
.include __PDK__/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include __ROOT__/circuits/rx.spice
.include __ROOT__/benches/board_match.spice
.include __CODE__

* ------------------------------------------------------------------------------
* Supply and bench bias current
* ------------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
Ibias  vdd   ibias 10u

* ------------------------------------------------------------------------------
* Antenna port, 50 ohm source with an OOK envelope
* ------------------------------------------------------------------------------

Venv   envelope 0 PWL(__ENVELOPE__)
Brf    open     0 V = __VS_PEAK__ * v(envelope) * sin(2 * 3.141592653589793 * 2.44e9 * time)
__NOISE__
Rport  noisy    blocker 50
__BLOCKER__
xmatch port     rf_in 0 board_match

* ------------------------------------------------------------------------------
* Receiver, held at the searched code
* ------------------------------------------------------------------------------

xrx vdd 0 rf_in ibias c8 c7 c6 c5 c4 c3 c2 c1 c0 data lo_div rx
Xlogic lo_div 0 0 vdd vdd lo_div_b sky130_fd_sc_hd__inv_1

__KICK__

* Listen or search control section (chain_listen.ctl, chain_search.ctl). The
* search runs this same deck with its sources quiet, so that a mismatch sample
* draws the same devices in both runs.
__CONTROL__

.end
