* ==============================================================================
* prescaler.spice      TSPC divide-by-16 LO prescaler
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC toggle stage, q toggles on each rising clk
* ------------------------------------------------------------------------------
.subckt prescaler_tspc clk q vdd vss wn=0.42 wp=0.84
* input p-latch
XM1 n1 q   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XM2 a  clk n1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XM3 a  q   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* precharged middle stage
XM4 b  clk vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XM5 b  a   n2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XM6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

* output n-latch
XM7 q  b   vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XM8 q  clk n3  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XM9 n3 b   vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}

cw_a a vss 1f
cw_b b vss 1f
cw_q q vss 1f
.ends prescaler_tspc

* ------------------------------------------------------------------------------
* Inverter
* ------------------------------------------------------------------------------
.subckt prescaler_inv in out vdd vss wn=0.42 wp=0.84
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends prescaler_inv

* ------------------------------------------------------------------------------
* Four toggle stages and output buffer
* ------------------------------------------------------------------------------
.subckt prescaler vdd vss lo_clk lo_div

* first stage runs at the full LO, up to 6 GHz at ff
XT1 lo_clk q1 vdd vss prescaler_tspc wn=0.84 wp=1.26
XI1 q1     k2 vdd vss prescaler_inv  wn=0.42 wp=0.84

* later stages at half rate and below, minimum size
XT2 k2 q2 vdd vss prescaler_tspc wn=0.42 wp=0.84
XI2 q2 k3 vdd vss prescaler_inv  wn=0.42 wp=0.84
XT3 k3 q3 vdd vss prescaler_tspc wn=0.42 wp=0.84
XI3 q3 k4 vdd vss prescaler_inv  wn=0.42 wp=0.84
XT4 k4 q4 vdd vss prescaler_tspc wn=0.42 wp=0.84

* output buffer for the logic
XO1 q4    div_i  vdd vss prescaler_inv wn=0.42 wp=0.84
XO2 div_i lo_div vdd vss prescaler_inv wn=0.84 wp=1.68

cw_k2     k2     vss 1f
cw_k3     k3     vss 1f
cw_k4     k4     vss 1f
cw_div_i  div_i  vss 1f
cw_lo_div lo_div vss 5f
.ends prescaler
