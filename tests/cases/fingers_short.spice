.subckt amp vdd vss in out tail
X1 out in tail sky130_fd_pr__nfet_01v8 w=5 l=0.5
.ends amp
