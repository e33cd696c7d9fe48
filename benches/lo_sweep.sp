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
* Binary code count, one code every 4.4 ns from 10 ns
* ------------------------------------------------------------------------------
* Bit k switches k times 2 ps late. Edges of several bits at one instant land
* as breakpoints a rounding error apart, and the step between them collapses.
vcode0 code_in0 0 pulse({vdd} 0 14.375n 50p 50p 4.35n 8.8n)
vcode1 code_in1 0 pulse({vdd} 0 18.777n 50p 50p 8.75n 17.6n)
vcode2 code_in2 0 pulse({vdd} 0 27.579n 50p 50p 17.55n 35.2n)
vcode3 code_in3 0 pulse({vdd} 0 45.181n 50p 50p 35.15n 70.4n)
vcode4 code_in4 0 pulse({vdd} 0 80.383n 50p 50p 70.35n 140.8n)
vcode5 code_in5 0 pulse({vdd} 0 150.785n 50p 50p 140.75n 281.6n)
vcode6 code_in6 0 pulse({vdd} 0 291.587n 50p 50p 281.55n 563.2n)
vcode7 code_in7 0 pulse({vdd} 0 573.189n 50p 50p 563.15n 1126.4n)
vcode8 code_in8 0 pulse({vdd} 0 1136.391n 50p 50p 1126.35n 2252.8n)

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
option klu
save lo_clk i(vring)
* An 8 ps cap reads about 1.7 MHz below a 5 ps one at 2.4 GHz, for 60% of the
* CPU. Coarser caps move the best code's error by several MHz at ff. The run
* ends 0.4 ns after the last code edge, clear of every breakpoint.
tran 8p 2263.2n 0 8p uic
wrdata lo_sweep.dat v(lo_clk) i(vring)
.endc
.end
