.subckt amp vdd vss in out tail
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd= as=0.725 ps=5.29 w=5 l=0.5
.ends amp
