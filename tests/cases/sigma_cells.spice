* ==============================================================================
* sigma_cells.spice    two-level cell for the sigma test
* ==============================================================================

.subckt stage in out vdd vss wn=0.42 wp=0.84
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd=2 ps=2
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd=2 ps=2
.ends stage

.subckt top a y vdd vss
XS1 a m vdd vss stage
XS2 m y vdd vss stage wn=2 wp=4
XML y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58                                      $ long
XR y vss vss sky130_fd_pr__res_high_po w=0.5 l=10
.ends top
