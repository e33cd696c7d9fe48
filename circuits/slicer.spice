* ==============================================================================
* slicer.spice         hysteretic comparator with built-in threshold
* ==============================================================================

.subckt slicer vdd vss env env_ref data pb_slc

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

XMT  tail pb_slc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6   $ 1.5 P units, 15 uA
XMA  drain_a env tail vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=16 ad=11.6 as=12.9 pd=84.6 ps=94.5 $ deep weak inversion, low Vsg
XMB  drain_b env_ref shift vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=16 ad=11.6 as=12.9 pd=84.6 ps=94.5

* The threshold is half the tail current through this resistor. The detector
* step is a stage-5 current times a load of the same poly, so both follow the
* resistor corner.
XRTH tail shift vss sky130_fd_pr__res_high_po w=1 l=30                           $ sets the trip

* ------------------------------------------------------------------------------
* Loads with hysteresis
* ------------------------------------------------------------------------------

XM3 drain_a drain_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ diode load, long for matching
XM4 drain_b drain_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 drain_a drain_b vss vss sky130_fd_pr__nfet_01v8 w=3.09 l=2 nf=1 ad=0.90 as=0.90 pd=6.67 ps=6.67   $ 1.03 times the diode, 20 mV
XM6 drain_b drain_a vss vss sky130_fd_pr__nfet_01v8 w=3.09 l=2 nf=1 ad=0.90 as=0.90 pd=6.67 ps=6.67

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XM7  mirror drain_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ copies the diode loads
XM8  stage drain_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM9  mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vsg at ss, 0 C
XM10 stage mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

XM11 data_b stage vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small, light on stage
XM12 data_b stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 data data_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives one logic gate
XM14 data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_tail    tail    vss 5f
cw_drain_a drain_a vss 3f
cw_drain_b drain_b vss 3f
cw_stage   stage   vss 3f
cw_data    data    vss 10f

.ends slicer
