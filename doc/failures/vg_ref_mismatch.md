# vg_ref spread under mismatch

vg_ref was the bench current's quarter copy, XMNG (nfet 0.5 by 1 um), turned around by the pfet mirror XMPV and XMPG (1 by 1 um) into 154 kohm. The kit scales the nfet's mismatch by its geometry factors, so XMNG had a threshold sigma of 8.1 mV against 2.8 mV for the N unit XMNM that it copied, and each pfet had 5.9 mV. At a gm/Id of about 10 and 8 that is a current sigma of about 10%. Ten fixed-seed samples of bias_op gave 291 to 389 mV at ss_cold (333 mV nominal) and 322 to 413 mV at ff_hot (361 mV nominal), with 4 and 2 samples more than 10% off (schematic).

XMNG is now four units of 2.2 by 1 um in series and the pfet mirror 3 by 3 um, with the start-up pull-up XMSU at half of XMPV (1.5 by 3 um). Ten fixed-seed samples now give 362 to 416 mV at ss_cold (388 mV nominal) and 293 to 332 mV at ff_hot (312 mV nominal), within 7.2% of nominal, and forty give a sigma of 3.3% and 3.0%. What remains comes mostly from XMNM, which also biases the mixer and is left as it is. A 4 by 4 um mirror gave 3.1% and 2.8%, but its gate charge held XMSU off until the stack had pulled pvg down, and the core was ready 36 ns after a 100 ns supply ramp had reached 90%. At 3 by 3 um that is 7 to 14 ns over the five corners, where the old branch was ready before the ramp ended.

The narrow device also took a larger share of the kit's corner shift than XMNM, which held vg_ref between 333 and 364 mV over the five corners by accident while its current moved from 1.97 to 2.62 uA. The stack carries 2.24 to 2.31 uA at every corner, so vg_ref now follows the resistor corner alone, from 307 mV at ff_cold to 395 mV at ss_hot (353 mV at tt against 351 mV before). Node g moves with it. The mixer's conversion gain changed from -9.46 to -8.96 dB at ss_cold and from -9.87 to -10.53 dB at ff_hot (mixer_conv). The larger mirror has more gate charge, so node g is ready later after a supply ramp at tt and at the slow corners (mix_start, from 228 to 236 ns at tt, 428 to 464 ns at ss_cold and 489 to 511 ns at ss_hot, and from 345 to 337 ns at ff_cold and 120 to 92 ns at ff_hot), and the receiver's start-up at ss_hot took 501 ns against 476 ns before (startup). The worst sample of mix_start_mismatch took 571 ns against 589 ns in the last CI run. Every row of rf_noise, rf_stb, g_loop, g_loop_fast and mix_start held at all five corners, and g_burst held in mixer_conv at ss_cold and ff_hot (schematic). The chain at ff_hot, where the conversion gain fell, decoded every bit with code 21 at 2420.2 MHz and drew 1.709 mA (chain, IF amplifier extracted, other blocks schematic). That run used a 4 by 4 um pfet mirror, whose operating point is within 0.4 mV of vg_ref of this one, and the chain starts from its operating point. The chain at the other corners and the lo_leak, sens and model benches were not run with the new branch.
