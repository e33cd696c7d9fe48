* ==============================================================================
* bias.spice           constant-gm reference and bias voltages
* ==============================================================================

.subckt bias vdd vss ibias nb_mix nb_if nb_det pb_slc vg_ref vcm vb_det

* ------------------------------------------------------------------------------
* Constant-gm core
* ------------------------------------------------------------------------------

* Each branch is four copies of the unit with a quarter of the resistor, so a
* unit keeps its 10 uA and every mirror its ratio. The copies are separate
* devices, because they must draw their mismatch apart to halve the core's
* current spread, which every IF stage and the slicer's trip inherit.

XMN1a nb_if nb_if vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ N unit, 10 uA
XMN1b nb_if nb_if vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1c nb_if nb_if vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1d nb_if nb_if vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2a pcore nb_if src vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.6 as=2.0 pd=11.6 ps=14.0     $ four N units, K = 4
XMN2b pcore nb_if src vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.6 as=2.0 pd=11.6 ps=14.0
XMN2c pcore nb_if src vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.6 as=2.0 pd=11.6 ps=14.0
XMN2d pcore nb_if src vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.6 as=2.0 pd=11.6 ps=14.0
XRS src vss vss sky130_fd_pr__res_high_po w=1 l=27 m=4                                   $ sets gm, a quarter of the unit value
XMP1a nb_if pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit
XMP1b nb_if pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1c nb_if pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1d nb_if pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2a pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit
XMP2b pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2c pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2d pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* A bench-current pull-up holds start_on high while nb_if is low, so XMST
* pulls pcore down. Once the core runs, the N unit at nb_if overpowers the
* pull-up and XMST turns off.
XMSU start_on pvg vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=3 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58   $ half of XMPV, 1.3 uA
XMSD start_on nb_if vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ N unit, trips near 0.6 V
XMST pcore start_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong kick
cw_start_on start_on vss 2f

* ------------------------------------------------------------------------------
* Bench current
* ------------------------------------------------------------------------------

XMNM ibias nb_mix vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ N unit for the mixer
XRNM ibias nb_mix vss sky130_fd_pr__res_high_po w=0.5 l=10                                $ gate filter, carries no DC
cw_ibias  ibias  vss 5f

* ------------------------------------------------------------------------------
* Slicer P unit from the core
* ------------------------------------------------------------------------------

XMNS pb_slc nb_if vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ N unit
XMPS pb_slc pb_slc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit

* ------------------------------------------------------------------------------
* Detector bias, vb_det stacked on nb_det
* ------------------------------------------------------------------------------

XMPD vb_det pb_slc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P unit
XRVB vb_det nb_det vss sky130_fd_pr__res_high_po w=0.5 l=37                             $ about 0.4 V above nb_det
XMND nb_det nb_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N unit

* ------------------------------------------------------------------------------
* Mixer servo reference
* ------------------------------------------------------------------------------

* Taken from the bench current, not the core, so vg_ref moves only with the
* resistor corner. The quarter copy of XMNM is four N units in series, so the
* ratio holds over process. A single 0.5 um wide device took the kit's larger
* corner shift and mismatch of a narrow channel. The stack carries about 17%
* less than a quarter of XMNM, so its units are 10% wider than the N unit.
* The pfet mirror's gate charge holds the core's start-up pull-up XMSU off
* until the stack has pulled pvg down, so the mirror stops at 3 by 3 um. At
* 4 by 4 um the core was ready 36 ns after a 100 ns supply ramp, at 3 by 3 um
* 14 ns, for 0.2% more spread of vg_ref.
XMNGa pvg nb_mix ng1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98 $ stack of four, 2.3 uA
XMNGb ng1 nb_mix ng2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMNGc ng2 nb_mix ng3 vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMNGd ng3 nb_mix vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=1 nf=1 ad=0.64 as=0.64 pd=4.98 ps=4.98
XMPV pvg pvg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ 9 um2 for matching
XMPG vg_ref pvg vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ 9 um2 for matching
XRVG vg_ref vss vss sky130_fd_pr__res_high_po w=0.5 l=230                                $ 154 kohm

* ------------------------------------------------------------------------------
* IF input common mode, replica of a stage load
* ------------------------------------------------------------------------------

XRCM vdd vcm vss sky130_fd_pr__res_high_po w=0.5 l=48                                    $ four stage loads at a quarter current
XMNC vcm nb_if vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ half N unit, 5 uA

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_nb_if  nb_if  vss 5f
cw_pcore  pcore  vss 3f
cw_pb_slc pb_slc vss 5f
cw_nb_mix nb_mix vss 5f
cw_nb_det nb_det vss 5f
cw_vb_det vb_det vss 5f
cw_vg_ref vg_ref vss 5f
cw_pvg    pvg    vss 3f
cw_vcm    vcm    vss 5f

.ends bias
