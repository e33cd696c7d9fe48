loaded ring LO over all 512 codes in one transient
* ==============================================================================
* lo_sweep.sp          ring frequency against code
* ==============================================================================
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vring vdd  0 {vdd}
vdiv  vddp 0 {vdd}
vss   vss  0 0

* ------------------------------------------------------------------------------
* Binary code count, one code every 4 ns from 10 ns
* ------------------------------------------------------------------------------
vcode0 code_in0 0 pulse({vdd} 0 13.975n 50p 50p 3.95n 8n)
vcode1 code_in1 0 pulse({vdd} 0 17.975n 50p 50p 7.95n 16n)
vcode2 code_in2 0 pulse({vdd} 0 25.975n 50p 50p 15.95n 32n)
vcode3 code_in3 0 pulse({vdd} 0 41.975n 50p 50p 31.95n 64n)
vcode4 code_in4 0 pulse({vdd} 0 73.975n 50p 50p 63.95n 128n)
vcode5 code_in5 0 pulse({vdd} 0 137.975n 50p 50p 127.95n 256n)
vcode6 code_in6 0 pulse({vdd} 0 265.975n 50p 50p 255.95n 512n)
vcode7 code_in7 0 pulse({vdd} 0 521.975n 50p 50p 511.95n 1024n)
vcode8 code_in8 0 pulse({vdd} 0 1033.975n 50p 50p 1023.95n 2048n)

xcode0 code_in0 vss vss vdd vdd c0 sky130_fd_sc_hd__inv_1
xcode1 code_in1 vss vss vdd vdd c1 sky130_fd_sc_hd__inv_1
xcode2 code_in2 vss vss vdd vdd c2 sky130_fd_sc_hd__inv_1
xcode3 code_in3 vss vss vdd vdd c3 sky130_fd_sc_hd__inv_1
xcode4 code_in4 vss vss vdd vdd c4 sky130_fd_sc_hd__inv_1
xcode5 code_in5 vss vss vdd vdd c5 sky130_fd_sc_hd__inv_1
xcode6 code_in6 vss vss vdd vdd c6 sky130_fd_sc_hd__inv_1
xcode7 code_in7 vss vss vdd vdd c7 sky130_fd_sc_hd__inv_1
xcode8 code_in8 vss vss vdd vdd c8 sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Ring with mixer gate loads and prescaler
* ------------------------------------------------------------------------------
xring vdd vss c8 c7 c6 c5 c4 c3 c2 c1 c0 lo_p lo_n lo_clk ring
xdiv  vddp vss lo_clk lo_div prescaler
xmix_p sw lo_p sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmix_n sw lo_n sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_lo_p lo_p vss 5f
cw_lo_n lo_n vss 5f
xload lo_div vss vss vdd vdd load_y sky130_fd_sc_hd__inv_1

* mixer switch channels held at 0.3 V
vsw sw 0 0.3

* Start from opposite phases, since a balanced ring can sit at its metastable point
.ic v(xring.a0)=0 v(xring.b0)={vdd}

.control
set num_threads=1
save lo_clk i(vring)
tran 5p 2057.9n 0 5p uic
wrdata lo_sweep.dat v(lo_clk) i(vring)
.endc
.end
