* three fingers of one pair half, one drawn the other way round
.subckt amp vdd vss in out tail
X1 out in tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X2 tail in out vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29
+ as=1.45 ps=10.58 w=5 l=0.5
X4 out vdd tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X5 out in tail vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=2.5 l=0.5
X6 vdd out vss sky130_fd_pr__res_high_po w=1 l=16
C1 out vss 1.5f
.ends amp
