* ==============================================================================
* ring.spice           resistor-tuned pseudo-differential ring LO
* ==============================================================================

* ------------------------------------------------------------------------------
* Inverter on the ring's own top and bottom nodes
* ------------------------------------------------------------------------------
.subckt ring_inv in out top bot vdd vss wn=1.5 wp=3
XMP out in top vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in bot vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends ring_inv

* ------------------------------------------------------------------------------
* Code bit buffers and leg switches
* ------------------------------------------------------------------------------
* The switches sit at the rails for full gate drive. Their width follows the
* leg conductance, so every switch is the same share of its leg and the binary
* weights hold over corners. The code line sees only the first driver.
.subckt ring_bit code leg_top leg_bot vdd vss wsp=0.42 nfp=1 wsn=0.42 nfn=1 wbn=0.42 wbp=0.84
* gate drivers, scaled with the switches so every bit settles alike
XDNP code_n code   vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}
XDNN code_n code   vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)}
XDPP code_p code_n vdd vdd sky130_fd_pr__pfet_01v8 w={wbp} l=0.15 ad={0.29*wbp} as={0.29*wbp} pd={2*(wbp+0.29)} ps={2*(wbp+0.29)}
XDPN code_p code_n vss vss sky130_fd_pr__nfet_01v8 w={wbn} l=0.15 ad={0.29*wbn} as={0.29*wbn} pd={2*(wbn+0.29)} ps={2*(wbn+0.29)}

* leg switches
XSP leg_top code_n vdd vdd sky130_fd_pr__pfet_01v8 w={wsp} l=0.15 nf={nfp} ad={0.29*wsp} as={0.29*wsp} pd={2*(wsp+nfp*0.29)} ps={2*(wsp+nfp*0.29)}
XSN leg_bot code_p vss vss sky130_fd_pr__nfet_01v8 w={wsn} l=0.15 nf={nfn} ad={0.29*wsn} as={0.29*wsn} pd={2*(wsn+nfn*0.29)} ps={2*(wsn+nfn*0.29)}

cw_code_n code_n vss 2f
cw_code_p code_p vss 2f
.ends ring_bit

* ------------------------------------------------------------------------------
* Ring, tuning arrays and LO buffers
* ------------------------------------------------------------------------------
.subckt ring vdd vss c8 c7 c6 c5 c4 c3 c2 c1 c0 lo_p lo_n lo_clk

* code bits, switch widths scaled with leg conductance, upper drivers scaled with their switches
XB0 c0 lt0 lb0 vdd vss ring_bit wsp=0.42  nfp=1  wsn=0.42  nfn=1
XB1 c1 lt1 lb1 vdd vss ring_bit wsp=0.55  nfp=1  wsn=0.42  nfn=1
XB2 c2 lt2 lb2 vdd vss ring_bit wsp=1.4   nfp=1  wsn=0.7   nfn=1
XB3 c3 lt3 lb3 vdd vss ring_bit wsp=2.8   nfp=1  wsn=1.4   nfn=1
XB4 c4 lt4 lb4 vdd vss ring_bit wsp=5.6   nfp=1  wsn=2.8   nfn=1
XB5 c5 lt5 lb5 vdd vss ring_bit wsp=11.2  nfp=2  wsn=5.6   nfn=1
XB6 c6 lt6 lb6 vdd vss ring_bit wsp=22.4  nfp=4  wsn=11.2  nfn=2 wbn=1.0 wbp=2.0
XB7 c7 lt7 lb7 vdd vss ring_bit wsp=45    nfp=8  wsn=22.4  nfn=4 wbn=2.0 wbp=4.0
XB8 c8 lt8 lb8 vdd vss ring_bit wsp=90    nfp=16 wsn=45    nfn=8 wbn=4.0 wbp=8.0
* top array, LSB leg 102 kohm, bits 6 to 8 from parallel copies of the bit 5 leg
XRT0  lt0 top vss sky130_fd_pr__res_high_po w=0.35 l=101.39
XRT1  lt1 top vss sky130_fd_pr__res_high_po w=0.35 l=50.21
XRT2  lt2 top vss sky130_fd_pr__res_high_po w=0.35 l=24.62
XRT3  lt3 top vss sky130_fd_pr__res_high_po w=0.35 l=11.83
XRT4  lt4 top vss sky130_fd_pr__res_high_po w=0.35 l=5.43
XRT5  lt5 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT6A lt6 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT6B lt6 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT7A lt7 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT7B lt7 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT7C lt7 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT7D lt7 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8A lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8B lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8C lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8D lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8E lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8F lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8G lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRT8H lt8 top vss sky130_fd_pr__res_high_po w=0.35 l=2.23
* always-on leg sets code 0
XRTON vdd top vss sky130_fd_pr__res_high_po w=1.41 l=5.19

* bottom array, mirror of the top
XRB0  bot lb0 vss sky130_fd_pr__res_high_po w=0.35 l=101.39
XRB1  bot lb1 vss sky130_fd_pr__res_high_po w=0.35 l=50.21
XRB2  bot lb2 vss sky130_fd_pr__res_high_po w=0.35 l=24.62
XRB3  bot lb3 vss sky130_fd_pr__res_high_po w=0.35 l=11.83
XRB4  bot lb4 vss sky130_fd_pr__res_high_po w=0.35 l=5.43
XRB5  bot lb5 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB6A bot lb6 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB6B bot lb6 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB7A bot lb7 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB7B bot lb7 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB7C bot lb7 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB7D bot lb7 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8A bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8B bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8C bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8D bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8E bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8F bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8G bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRB8H bot lb8 vss sky130_fd_pr__res_high_po w=0.35 l=2.23
XRBON bot vss vss sky130_fd_pr__res_high_po w=1.41 l=5.19

* ring stages, sized for top speed at ss with loads
XA1 a0 a1 top bot vdd vss ring_inv wn=2.5 wp=5
XA2 a1 a2 top bot vdd vss ring_inv wn=2.5 wp=5
XA3 a2 a0 top bot vdd vss ring_inv wn=2.5 wp=5
XN1 b0 b1 top bot vdd vss ring_inv wn=2.5 wp=5
XN2 b1 b2 top bot vdd vss ring_inv wn=2.5 wp=5
XN3 b2 b0 top bot vdd vss ring_inv wn=2.5 wp=5

* weak cross-coupled pairs, a quarter of the stage
XK0A a0 b0 top bot vdd vss ring_inv wn=0.6 wp=1.2
XK0B b0 a0 top bot vdd vss ring_inv wn=0.6 wp=1.2
XK1A a1 b1 top bot vdd vss ring_inv wn=0.6 wp=1.2
XK1B b1 a1 top bot vdd vss ring_inv wn=0.6 wp=1.2
XK2A a2 b2 top bot vdd vss ring_inv wn=0.6 wp=1.2
XK2B b2 a2 top bot vdd vss ring_inv wn=0.6 wp=1.2

* LO buffers on the full rails, four inverters a tap so that every node
* switches in a small part of the period. A slow node turns the kit's
* threshold mismatch into duty error, which lost the mixer's LO at ss_cold
* when a minimum first stage drove a fanout of 3.6 (failure note on the LO
* buffers). The four taps are alike up to their second stage.

* first stages, the only buffer load on the ring: 1.4 um of gate costs 0.6%
* of the top code at ss; the nfet is above minimum because at 0.42 um the
* kit's mismatch is 55 mV
XLP1 a0      lop_1   vdd vss vdd vss ring_inv wn=0.56 wp=0.84
XLN1 b0      lon_1   vdd vss vdd vss ring_inv wn=0.56 wp=0.84
XLC1 a1      clk_1   vdd vss vdd vss ring_inv wn=0.56 wp=0.84
XLS1 b1      spare_1 vdd vss vdd vss ring_inv wn=0.56 wp=0.84

* second stages, a fanout of 1.6 so the first stages stay fast; the p to n
* ratio of 1.75 centres the duty at every corner
XLP2 lop_1   lop_2   vdd vss vdd vss ring_inv wn=0.8  wp=1.4
XLN2 lon_1   lon_2   vdd vss vdd vss ring_inv wn=0.8  wp=1.4
XLC2 clk_1   clk_2   vdd vss vdd vss ring_inv wn=0.8  wp=1.4
* The spare tap repeats the lo_clk tap's first two stages on b1, so both
* phases of ring stage 1 see the same load.
XLS2 spare_1 spare_2 vdd vss vdd vss ring_inv wn=0.8  wp=1.4

* mixer switch drivers, tapering by about 1.8 to a 5 um gate and its wire
XLP3 lop_2   lop_3   vdd vss vdd vss ring_inv wn=1.2  wp=2.4
XLP4 lop_3   lo_p    vdd vss vdd vss ring_inv wn=2.2  wp=4.4
XLN3 lon_2   lon_3   vdd vss vdd vss ring_inv wn=1.2  wp=2.4
XLN4 lon_3   lo_n    vdd vss vdd vss ring_inv wn=2.2  wp=4.4

* prescaler driver, tapering to its 4.2 um of clocked gates
XLC3 clk_2   clk_3   vdd vss vdd vss ring_inv wn=1    wp=2
XLC4 clk_3   lo_clk  vdd vss vdd vss ring_inv wn=1.5  wp=3

* wire loads
cw_a0    a0     vss 2f
cw_a1    a1     vss 2f
cw_a2    a2     vss 2f
cw_b0    b0     vss 2f
cw_b1    b1     vss 2f
cw_b2    b2     vss 2f
cw_top   top    vss 5f
cw_bot   bot    vss 5f
cw_lop_1   lop_1   vss 1f
cw_lop_2   lop_2   vss 1f
cw_lop_3   lop_3   vss 1f
cw_lon_1   lon_1   vss 1f
cw_lon_2   lon_2   vss 1f
cw_lon_3   lon_3   vss 1f
cw_clk_1   clk_1   vss 1f
cw_clk_2   clk_2   vss 1f
cw_clk_3   clk_3   vss 1f
cw_spare_1 spare_1 vss 1f
cw_spare_2 spare_2 vss 1f
cw_lo_p    lo_p    vss 3f
cw_lo_n    lo_n    vss 3f
cw_lo_clk  lo_clk  vss 5f
.ends ring
