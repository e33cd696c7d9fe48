* ==============================================================================
* envdet.spice         source-coupled full-wave envelope detector
* ==============================================================================

.subckt envdet vdd vss out_p out_n env env_ref nb_det vb_det

* ------------------------------------------------------------------------------
* Coupling to vb_det
* ------------------------------------------------------------------------------

XCAP out_p gate_p sky130_fd_pr__cap_mim_m3_1 w=25 l=25                           $ 1.25 pF, large against the gate
XCAN out_n gate_n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRBP gate_p vb_det vss sky130_fd_pr__res_high_po w=0.35 l=150                    $ 140 kohm, pole near 0.9 MHz
XRBN gate_n vb_det vss sky130_fd_pr__res_high_po w=0.35 l=150

* ------------------------------------------------------------------------------
* Detector, bodies on the joined sources
* ------------------------------------------------------------------------------

XMA vdd gate_p env env sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weak inversion, sharp max
XMB vdd gate_n env env sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT env nb_det vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ two N units, 20 uA
XCF env vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67                               $ 9 pF, pole near 5 MHz

* ------------------------------------------------------------------------------
* Replica for env_ref
* ------------------------------------------------------------------------------

XMR vdd vb_det env_ref env_ref sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one follower at its quiescent current
XMRT env_ref nb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N unit, 10 uA
XCR env_ref vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67                           $ same filter as env

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_gate_p  gate_p  vss 5f
cw_gate_n  gate_n  vss 5f
cw_env     env     vss 10f
cw_env_ref env_ref vss 10f
cw_vb_det  vb_det  vss 10f

.ends envdet
