prescaler divide ratio at one input frequency
* ==============================================================================
* prescaler.sp         prescaler ratio at fin_ghz
* ==============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param fin_ghz=2.4
.param tin={1e-9/fin_ghz}
.param vhalf={vdd/2}
.csparam tin={tin}
.csparam vhalf={vhalf}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup  vdd  0 {vdd}
vdiv  vddp 0 {vdd}
vss   vss  0 0

* ------------------------------------------------------------------------------
* LO source, 50 ohm and kit inverters
* ------------------------------------------------------------------------------
vlo   src  0 pulse(0 {vdd} 0.1n 30p 30p {tin/2-30p} {tin})
rsrc  src  drv_in 50
xdrv1 drv_in vss vss vdd vdd drv_mid sky130_fd_sc_hd__inv_1
xdrv2 drv_mid vss vss vdd vdd lo_clk sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Prescaler and its logic load
* ------------------------------------------------------------------------------
xdut  vddp vss lo_clk lo_div prescaler
xload lo_div vss vss vss vdd vdd load_q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save lo_div i(vdiv)
let tstop = 200*tin
tran 5p $&tstop 0 5p

* Ratio over eight output periods, after the first two have passed
let t_first = 0
let t_last = 0
let t_from = 40*tin
meas tran t_first when v(lo_div)=$&vhalf rise=3
meas tran t_last  when v(lo_div)=$&vhalf rise=11
meas tran i_avg avg i(vdiv) from=$&t_from to=$&tstop
if t_last > t_first
  let ratio = (t_last - t_first)/8/tin
else
  let ratio = 0
end
let idd_ua = -i_avg*1e6
echo "ratio = $&ratio"
echo "idd_ua = $&idd_ua"
.endc
.end
