* ==============================================================================
* sigma_garbled.spice  MOS card without its length
* ==============================================================================

.subckt top a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends top
