* ==============================================================================
* mixer.spice          current-reused mixer with node g servo
* ==============================================================================
* After the current-reused mixer of Zhang, Kuang and Wu, "An ultra-low-power
* RF transceiver for WBANs in medical applications", Journal of Semiconductors
* 32(6), 2011, section 3.1.1. The stage split into helper subcircuits lets the
* stability benches open each loop at a real port.

* ------------------------------------------------------------------------------
* RF gain stage above node g
* ------------------------------------------------------------------------------
* tap is the gate end of the feedback resistor and is wired to in by the top.
.subckt mixer_amp vdd vss rf_in in tap out g pbias fast
XCdc   rf_in in   sky130_fd_pr__cap_mim_m3_1 w=25 l=25                  $ 1.25 pF DC block
* gain NMOS body on g, in its own deep n-well
XMn    out in g g sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+      ad=0.87 as=1.31 pd=7.2 ps=10.6                                   $ gm per fF of input
XMp    out gp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=4
+      ad=1.45 as=1.74 pd=12.9 ps=15.4                                  $ 0.45 V drop at ss
XCp    in gp  sky130_fd_pr__cap_mim_m3_1 w=12 l=12                      $ 0.29 pF RF to PMOS
XRb    pbias gp vss sky130_fd_pr__res_high_po w=0.35 l=22               $ 23 k, isolates RF
XRf    out tap vss sky130_fd_pr__res_high_po w=0.35 l=147               $ 150 k self-bias

* power-up bypass of the self-bias resistor
* The gate charges through 150 k and the 1.25 pF DC block, which takes about
* 0.5 us at ss_hot and lags every servo correction. XMi ties the gate to the
* output during the power-up phase only. No DC current flows in XRf, so the
* operating point is the same with XMi on or off.
XMi    out fast tap vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ about 1 fF on in and out when off
XCg    g vss  sky130_fd_pr__cap_mim_m3_1 w=100 l=100                    $ 20 pF, g at AC ground

* RF load
* The resistive load keeps the output within about 50 degrees of the inverted
* input, because a mainly capacitive load turns Cgd into an input conductance.
XRl    out ld vss sky130_fd_pr__res_high_po w=1 l=7.1                   $ 2.7 k
XCl    ld g   sky130_fd_pr__cap_mim_m3_1 w=22 l=22                      $ 1 pF, DC open
cw_rf  rf_in vss 5f
cw_in  in vss 3f
cw_gp  gp vss 2f
cw_out out vss 4f
cw_g   g vss 10f
cw_ld  ld vss 2f
.ends mixer_amp

* ------------------------------------------------------------------------------
* Single-balanced mixer below node g
* ------------------------------------------------------------------------------
.subckt mixer_core vdd vss out g lo_p lo_n if_p if_n tg
* IF loads and LO filter
XRlp   g if_p vss sky130_fd_pr__res_high_po w=6 l=1.5                   $ 150 ohm
XRln   g if_n vss sky130_fd_pr__res_high_po w=6 l=1.5                   $ 150 ohm
XClp   g if_p sky130_fd_pr__cap_mim_m3_1 w=46 l=46                      $ 4.2 pF, 250 MHz pole
XCln   g if_n sky130_fd_pr__cap_mim_m3_1 w=46 l=46                      $ 4.2 pF, 250 MHz pole

* LO switches
XMsp   if_p lo_p sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+      ad=0.73 as=1.09 pd=6.2 ps=9.2                                    $ 15 fF gate
XMsn   if_n lo_n sw vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2
+      ad=0.73 as=1.09 pd=6.2 ps=9.2                                    $ 15 fF gate

* RF transconductor
XMt    sw tg vss vss sky130_fd_pr__nfet_01v8 w=23.52 l=0.15 nf=28
+      ad=3.41 as=3.65 pd=31.4 ps=33.8                                  $ 28 replica fingers
XCt    out tg sky130_fd_pr__cap_mim_m3_1 w=14 l=14                      $ 0.39 pF RF coupling
cw_ifp if_p vss 3f
cw_ifn if_n vss 3f
cw_sw  sw vss 4f
cw_tg  tg vss 3f
.ends mixer_core

* ------------------------------------------------------------------------------
* Local bias
* ------------------------------------------------------------------------------
.subckt mixer_bias vdd vss nb_mix pb tg
XMb    pb nb_mix vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ half N unit, 5 uA
XMbp   pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
+      ad=2.32 as=2.32 pd=16.6 ps=16.6                                  $ low Vov for the servo tails

* transconductor replica
* The replica is eight transconductor fingers at eight times the current, so
* its operating point is that of one finger while its mismatch, which sets
* the whole stack current, is about three times smaller.
XMrp   tr pb vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=8
+      ad=18.6 as=21.3 pd=137 ps=158                                    $ 80 uA
XMr    tr tr vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 nf=8
+      ad=0.97 as=1.17 pd=9.5 ps=11.5                                   $ eight transconductor fingers
XRt    tr tg vss sky130_fd_pr__res_high_po w=0.35 l=49                  $ 50 k bias feed
cw_pb  pb vss 2f
cw_tr  tr vss 2f
.ends mixer_bias

* ------------------------------------------------------------------------------
* Servo holding node g at vg_ref
* ------------------------------------------------------------------------------
* The servo crosses near 100 kHz, well below the self-bias loop. Both loops
* act on node g, and they ring when their crossovers come together.
.subckt mixer_servo vdd vss g vg_ref pb pbias timer prime fast
* PMOS pair on one shared tail
* The pair has no degeneration. With a resistor between split tails, every
* tail or load mismatch current flowed through it and gave tens of mV of
* offset. The loop gain is now set by the tail current instead, which the
* start-up phases switch.
XMa    ya g tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+      ad=2.32 as=4.64 pd=16.6 ps=33.2                                  $ weak inversion, low offset
XMbb   yb vg_ref tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2
+      ad=2.32 as=4.64 pd=16.6 ps=33.2                                  $ weak inversion, low offset
XMla   ya yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+      ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ 16 um2 for matching, small swing of yb
XMlb   yb yb vss vss sky130_fd_pr__nfet_01v8 w=4 l=4
+      ad=1.16 as=1.16 pd=8.58 ps=8.58                                  $ 16 um2 for matching, small swing of yb

* tail currents
XMt    tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ 0.24 uA, crossover near 100 kHz
XMts   ts pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ 0.5 uA more while the timer is low
XMx    tail timer ts vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+      ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtp   tp pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=2
+      ad=1.74 as=3.48 pd=12.6 ps=25.2                                  $ about 7 uA more while fast is low
XMy    tail fast_slow tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15
+      ad=2.32 as=2.32 pd=16.6 ps=16.6

* power-up tail release
* XMy turns off over about 80 ns after fast rises, while the self-bias
* bypass opens within nanoseconds. The overlap is short against the period
* of the power-up loop, and the slower release lowers the step that the
* tail's switch-off puts on node g.
XRy    fast fast_slow vss sky130_fd_pr__res_high_po w=0.35 l=100        $ 100 k
XCy    fast_slow vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14               $ 0.4 pF

* reference filter
* When the power-up tail turns off, the pair's gate charge and the swing of
* yb through XMbb's overlap capacitance pull on vg_ref, which comes from
* 150 kohm. XCr holds that step to a few millivolts. A 2 pF capacitor made
* vg_ref settle so slowly after power-up that node g trailed it.
XCr    vg_ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                  $ 1 pF

* dominant pole and zero
XCz    yhold vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100                 $ 20 pF
XRz    ya yhold vss sky130_fd_pr__res_high_po w=0.35 l=8                $ 7.5 k, zero near 1 MHz

* current into the PMOS gate mirror
XMs    pbias ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
+      ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ 7.5 uA, mirror need at balance
XMd    pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ gain PMOS over 24

* start-up charge of the hold capacitor
* XMk charges yhold from the supply until XMv, a half copy of XMs on the
* capacitor side, carries the reference. The reference sits 12 to 22 % below
* the least final current of XMv (ff_cold). At 2.2 uA the follower stayed
* weakly on at the ff_cold operating point and cut the servo's gain at low
* frequencies about thirty times. Once start has fallen, XMh adds a third to
* XMv, which keeps the aid off while the servo pulls yhold back after an
* overshoot. XMh follows yhold, so it cannot hold start low at power-up.
* XMe feeds the follower only while fast is low. Under mismatch at ff_cold
* the reference can exceed XMv's final current, and the aid would then stay
* weakly on at the operating point and take node g from the servo.
XMu    start pb vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=1
+      ad=0.81 as=0.81 pd=6.18 ps=6.18                                  $ 1.75 uA reference
XMv    start yhold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1
+      ad=0.44 as=0.44 pd=3.58 ps=3.58                                  $ half copy of XMs
XMk    aid start yhold vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ follower, off once start falls
XMe    aid fast vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
+      ad=0.87 as=0.87 pd=6.58 ps=6.58                                  $ aid supply, power-up phase only
XMin   start_b start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMip   start_b start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMl    start start_b hy vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh    hy yhold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1
+      ad=0.15 as=0.15 pd=1.58 ps=1.58                                  $ a third of XMv, hysteresis

* power-up phase
* Until prime passes the buffer threshold, fast is low. XMy then adds the
* power-up tail and XMi shorts the self-bias resistor, so the pair at full
* gain drives a plant without the slow pole of the gain stage gate. The
* buffer ends both at nearly the same time, because the servo at full gain
* with the self-bias resistor back in place has little phase margin.
XMwp   prime pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
+      ad=0.29 as=0.29 pd=2.58 ps=2.58                                  $ about 0.5 uA
XCwp   prime vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                   $ 0.8 pF, phase ends at 1.2 to 1.6 us
XMf1   prime_b prime vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf2   prime_b prime vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf3   fast prime_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42
XMf4   fast prime_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+      ad=0.12 as=0.12 pd=1.42 ps=1.42

* settling phase
* The IF amplifier's input couplings charge from vcm for a few microseconds
* after power-up and pull on node g. XMx adds the settling tail until the
* timer nears half the supply, which keeps the servo two to three times
* faster than its final loop over that time. A deep supply dip discharges
* both timer capacitors through the drain junctions of XMwp and XMw and
* re-arms the phases, while a shallow one is recovered by the final loop.
XMw    timer pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
+      ad=0.12 as=0.12 pd=1.42 ps=1.42                                  $ about 0.3 uA
XCw    timer vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32                   $ 2 pF, settling phase ends at 6 to 9 us

cw_ya  ya vss 2f
cw_yb  yb vss 2f
cw_tl  tail vss 2f
cw_ts  ts vss 1f
cw_tp  tp vss 2f
cw_yh  yhold vss 2f
cw_pbs pbias vss 3f
cw_st  start vss 2f
cw_aid aid vss 1f
cw_stb start_b vss 1f
cw_hy  hy vss 1f
cw_pr  prime vss 2f
cw_prb prime_b vss 1f
cw_fs  fast vss 2f
cw_tm  timer vss 2f
.ends mixer_servo

* ------------------------------------------------------------------------------
* Top
* ------------------------------------------------------------------------------
.subckt mixer vdd vss rf_in lo_p lo_n if_p if_n nb_mix vg_ref
Xamp   vdd vss rf_in in in out g pbias fast mixer_amp
Xcore  vdd vss out g lo_p lo_n if_p if_n tg mixer_core
Xbias  vdd vss nb_mix pb tg mixer_bias
Xservo vdd vss g vg_ref pb pbias timer prime fast mixer_servo
.ends mixer
