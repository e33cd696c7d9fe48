prescaler at the loaded ring's lowest and highest code
* ==============================================================================
* prescaler_range.sp   prescaler over the ring's own range
* ==============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vhalf={vdd/2}
.csparam vhalf={vhalf}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsup vdd 0 {vdd}
vss  vss 0 0

* ------------------------------------------------------------------------------
* Static codes 0 and 511 from kit inverters
* ------------------------------------------------------------------------------
xcode_low  vdd vss vss vdd vdd code_low  sky130_fd_sc_hd__inv_1
xcode_high vss vss vss vdd vdd code_high sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ring at code 0 with mixer gate loads and prescaler
* ------------------------------------------------------------------------------
xring_low vdd vss code_low code_low code_low code_low code_low code_low code_low code_low code_low
+ lop_low lon_low clk_low ring
xdiv_low  vdd vss clk_low div_low prescaler
xmix_lp   sw lop_low sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmix_ln   sw lon_low sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_lp_low lop_low vss 5f
cw_ln_low lon_low vss 5f
xload_low div_low vss vss vdd vdd y_low sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ring at code 511 with mixer gate loads and prescaler
* ------------------------------------------------------------------------------
xring_high vdd vss code_high code_high code_high code_high code_high code_high code_high code_high code_high
+ lop_high lon_high clk_high ring
xdiv_high  vdd vss clk_high div_high prescaler
xmix_hp    sw lop_high sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmix_hn    sw lon_high sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_lp_high lop_high vss 5f
cw_ln_high lon_high vss 5f
xload_high div_high vss vss vdd vdd y_high sky130_fd_sc_hd__inv_1

* mixer switch channels held at 0.3 V
vsw sw 0 0.3

* Kick both rings from opposite phases, since a balanced ring can sit at its metastable point
.ic v(xring_low.a0)=0 v(xring_low.b0)={vdd} v(xring_high.a0)=0 v(xring_high.b0)={vdd}

.control
set num_threads=1
save clk_low div_low clk_high div_high
tran 5p 52n 0 5p uic

* The ring has settled by its fourth cycle. The LO period is taken over rises
* 12 to 44, close to the 32 cycles between the divided output's second and
* fourth rises, which end by 45 ns at ss_cold, code 0. Each of the two output
* periods is held to the LO period on its own, because an average hides a
* divider that alternates 15 and 17.
let dl0 = 0
let dl1 = 0
let dh0 = 0
let dh1 = 0
meas tran tl0 when v(clk_low)=$&vhalf rise=12
meas tran tl1 when v(clk_low)=$&vhalf rise=44
meas tran dl0 when v(div_low)=$&vhalf rise=2
meas tran dl1 when v(div_low)=$&vhalf rise=4
meas tran th0 when v(clk_high)=$&vhalf rise=12
meas tran th1 when v(clk_high)=$&vhalf rise=44
meas tran dh0 when v(div_high)=$&vhalf rise=2
meas tran dh1 when v(div_high)=$&vhalf rise=4

let f_low_mhz  = 32/(tl1-tl0)/1e6
let f_high_mhz = 32/(th1-th0)/1e6

* A divider that stopped leaves its edges unmeasured, and the ratio reads 0.
* The middle rise is measured only once the fourth exists.
let ratio_low  = 0
let ratio_high = 0
if dl1 > dl0
  meas tran dlm when v(div_low)=$&vhalf rise=3
  let first  = (dlm-dl0)/((tl1-tl0)/32)
  let second = (dl1-dlm)/((tl1-tl0)/32)
  let ratio_low = first
  if abs(second-16) > abs(first-16)
    let ratio_low = second
  end
end
if dh1 > dh0
  meas tran dhm when v(div_high)=$&vhalf rise=3
  let first  = (dhm-dh0)/((th1-th0)/32)
  let second = (dh1-dhm)/((th1-th0)/32)
  let ratio_high = first
  if abs(second-16) > abs(first-16)
    let ratio_high = second
  end
end
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "ratio_low = $&ratio_low"
echo "ratio_high = $&ratio_high"
.endc
.end
