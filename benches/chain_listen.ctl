* ==============================================================================
* chain_listen.ctl     receiver transient, current, data and lo_div
* ==============================================================================

.control
set num_threads=1
option klu
save v(data) v(lo_div) v(xrx.vg_ref) vdd#branch __SAVE__
tran __STEP__ __STOP__ 0 __STEP__
meas tran idd avg vdd#branch from=__START__ to=__STOP__
let idd_ma = -idd * 1000
let vdd_v = __VDD__
let vg_ref_mv = v(xrx.vg_ref)[0] * 1000
echo "idd_ma = $&idd_ma"
echo "vdd_v = $&vdd_v"
print vg_ref_mv
wrdata data.txt v(data)
wrdata lo_div.txt v(lo_div)
__WRITE_OUTPUTS__
.endc
