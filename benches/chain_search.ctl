* ==============================================================================
* chain_search.ctl     one searched code, frequency as the logic sees it
* ==============================================================================

.control
set num_threads=1
option klu
save v(lo_div) v(xrx.vg_ref)

* The transient pauses at 6 ns and at each lo_div crossing after it, and ends
* just after the third rise. Rise 3 comes by 38 ns down to 1.5 GHz, below the
* first code that the search tries at the slowest corner, and a code with no
* third rise by 48 ns fails the measure. At the first pause ngspice reports the
* operating point's gmin stepping as "Too many iterations without convergence";
* the frequencies are those of a run without pauses to 0.01 MHz.
stop when time > 6n
tran __STEP__ 48n 0 __STEP__
repeat 3
  delete all
  stop when v(lo_div) < __HALF__
  resume
  delete all
  stop when v(lo_div) > __HALF__
  resume
end
meas tran t_first when v(lo_div)=__HALF__ rise=1 td=6n
meas tran t_last  when v(lo_div)=__HALF__ rise=3 td=6n
let f_mhz = 16 * 2 / (t_last - t_first) / 1e6
let vg_ref_mv = v(xrx.vg_ref)[0] * 1000
echo "f_mhz = $&f_mhz"
print vg_ref_mv
.endc
