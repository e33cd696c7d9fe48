# limenrx 2.44 GHz OOK command receiver

## 1 Description

limenrx is an on-off-keyed command receiver for 2.44 GHz on SKY130. It decodes 2 Mb/s OOK from a -50 dBm carrier at its 50 ohm antenna port and draws about 1.8 mA from a 1.62 to 1.98 V supply over 0 to 70 C. It is an uncertain-IF receiver. A free-running ring oscillator is set about 25 MHz below the carrier by a digital search against a 16 MHz reference clock, and a 5 to 50 MHz IF amplifier passes whatever IF results. Each of the five IF stages splits its tail current source into two halves joined by a MIM capacitor. This puts a zero at DC in every stage, so stage offsets are not amplified down the chain and no die needs trim.

The analog blocks are transistor-level ngspice subcircuits on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The IF amplifier is drawn, and every figure of a bench that contains it comes from its extracted layout. The other analog blocks are schematics with junction areas and estimated wire loads. The search logic (lo_cal) is synthesisable SystemVerilog.

The main figures are listed below. A row name refers to the electrical characteristics of section 6, and its figure comes from the last whole sign-off run, recorded in section 2 of the README.

| Parameter                         | Value                                                                                                                                   | Source                        |
|-----------------------------------|-----------------------------------------------------------------------------------------------------------------------------------------|-------------------------------|
| Carrier                           | 2.44 GHz                                                                                                                                |                               |
| Data                              | OOK, 2 Mb/s                                                                                                                             |                               |
| Input level decoded               | -50 dBm at every corner, -55 dBm at tt                                                                                                  | chain_decode, chain_decode_55 |
| Supply                            | 1.62 to 1.98 V                                                                                                                          |                               |
| Temperature                       | 0 to 70 C                                                                                                                               |                               |
| Supply current while receiving    | 1.78 mA at tt                                                                                                                           | supply_current                |
| IF gain from 5 to 50 MHz          | 42.0 dB or more                                                                                                                         | if_gain                       |
| Noise figure of the RF gain stage | 4.60 dB or less (ff_hot)                                                                                                                | rf_noise_figure               |
| LO window after the search        | 2405 to 2425 MHz                                                                                                                        | lo_window                     |
| Search time                       | 0.66 ms at a 16 MHz reference                                                                                                           | section 4                     |
| Supply window after the search    | 6.2 mV up and 7.9 mV down at the worst corner, for that run's IF of 24.7 MHz; less on one side where the search leaves the IF elsewhere | section 8                     |

## 2 Ports

The receiver consists of the analog top (rx) and the search logic (lo_cal). Their ports are listed below. CMOS levels are on vdd.

| Port            | Block  | Direction | Level                                 | Function                                                                |
|-----------------|--------|-----------|---------------------------------------|-------------------------------------------------------------------------|
| vdd             | rx     | supply    | 1.62 to 1.98 V                        | supply of every analog block                                            |
| vss             | rx     | supply    | 0 V                                   | ground                                                                  |
| rf_in           | rx     | input     | -50 dBm or more at the 50 ohm port    | gain stage input through the board match, DC-blocked on chip by 1.25 pF |
| ibias           | rx     | input     | 10 uA into the pin                    | reference current that starts the constant-gm bias                      |
| c8 to c0        | rx     | input     | CMOS                                  | LO code from lo_cal, c8 is the MSB                                      |
| data            | rx     | output    | CMOS                                  | high while the carrier is on                                            |
| lo_div          | rx     | output    | CMOS, f_LO / 16 (151 MHz at 2415 MHz) | prescaled LO to lo_cal                                                  |
| clk_ref         | lo_cal | input     | 16 MHz                                | reference clock of the count                                            |
| rst_n           | lo_cal | input     | asserted low, asynchronous            | reset                                                                   |
| start           | lo_cal | input     | sampled on clk_ref                    | starts a search from the idle or done state                             |
| lo_div          | lo_cal | input     | from rx                               | counted LO                                                              |
| code[8:0]       | lo_cal | output    | to c8 to c0                           | trial code during the search, kept code after it                        |
| cal_done        | lo_cal | output    | asserted high                         | the search has ended                                                    |
| cal_fail        | lo_cal | output    | asserted high, valid with cal_done    | the kept code counts outside 2405 to 2425 MHz                           |
| count_mhz[12:0] | lo_cal | output    | binary                                | last count, f_LO in MHz                                                 |

## 3 Block diagram

The signal path and the LO path are shown below.

```
 rf_in 50 ohm ─ L match, loaded Q 15 (board) ─► mixer ─if_p/if_n─► ifamp ─► envdet ─env/env_ref─► slicer ─► data
                                                  ▲ lo_p/lo_n       5 stages, split tails
                                                  │
 c8..c0 ◄── code[8:0] ──────────────────────── ring ─► prescaler ÷16 ─► lo_div ─► lo_cal ◄── clk_ref 16 MHz, start
                                                                                    └─► code[8:0], cal_done, cal_fail
 ibias 10 uA ─► bias (constant-gm) ─► every analog block
```

The mixer is a complementary RF gain stage stacked on a single-balanced mixer, with a servo that holds the node between them. The ring is a three-stage pseudo-differential oscillator tuned by two res_high_po arrays on one 9-bit code. The prescaler contains four true-single-phase-clock divide-by-2 stages. The IF amplifier has five resistively loaded NMOS pairs with split tails, the envelope detector is a source-coupled full-wave detector with a replica that sets env_ref, and the slicer is a continuous-time comparator with hysteresis.

## 4 Operating procedure

A search must precede every listen. The ring is free-running, so its frequency follows the supply and the temperature after the search (section 8), and the IF leaves the pass band after a change of a few millivolts or a few degrees.

The sequence is as follows:
1. After power-up (section 5), start is asserted for one clk_ref cycle. start is read in the idle and done states, so it must fall before the search ends, or a new search begins at once.
2. lo_cal measures ten codes. Each measurement settles the ring for 16 reference cycles, counts lo_div divided by 4 for 1024 cycles (64 us), so that the count is f_LO in MHz, and waits 8 cycles before it reads the count. The first nine measurements are a successive approximation against a count of 2415, and the tenth measures the next code up. The nearer of the two is kept. The search therefore takes 10,491 reference cycles, or 0.66 ms at 16 MHz.
3. cal_done is asserted with the kept code on code[8:0]. data is valid only after cal_done, because the trial codes move the LO across the whole tuning range.
4. The receiver listens. A listen must end, and a new search must be run, before the supply or the temperature has moved by the windows of section 8.

cal_fail is asserted with cal_done when the count of the kept code lies outside 2405 to 2425 MHz. The ring then cannot reach the LO window at the die's supply and temperature, and the IF of a 2.44 GHz carrier lies outside 15 to 35 MHz. The kept code is still applied, but reception is not specified. The search can be repeated, and a part that keeps failing must be treated as failed. At every locked corner the ring covers the window with steps of at most 16.1 MHz (lo_window and lo_step in section 6).

## 5 Start-up

The supply and the 10 uA bias current must rise within 3 us. The bias reference, the ring and the mixer's node g are then ready within 476 ns of the supply reaching 90% at the worst corner (startup row, section 6, 100 ns ramp). With a slower ramp node g is late: it is ready 0.53 us after the supply reaches 90% with a 3 us ramp, and 2.3 us after it with a 10 us ramp (mix_start at ss_hot with the ramp set by `--at ramp`, schematic, design review S1). A supply dip re-arms the start-up phases of the mixer servo or disturbs them, and no bench covers a dip.

The mixer servo runs two timed start-up phases. It is faster than its final loop until the settling phase ends, 6.1 to 9.0 us after the supply (mix_start, schematic, in section 2 of the note "Current-reused mixer"). Both phases end long before the first search ends, so start can be asserted as soon as rst_n is released after the supply is up.

In the chain bench the LO starts at 0 ns at the searched code, from an operating point in which both mixer switches conduct, and data stays low from the start at every corner (chain in the whole CI run of commit f906e97, IF amplifier extracted, other blocks schematic). When the LO starts with one switch on and one off, the IF amplifier limits while its high-pass poles settle, and data is not valid for 479 to 831 ns (chain with that start, whole sign-off run of commit 638a582). In use the LO runs through the whole search before the receiver listens, and the kept code is the last trial code or the code below it. The receiver's response to that last code change has not been simulated.

## 6 Electrical characteristics

The receiver is signed off at the five corners listed below. Slow devices are paired with a low supply and high res_high_po and MIM values, and fast devices with a high supply and low ones. The crossed corners and their misses are recorded in the note "limenrx corners, crossings and mismatch".

| Corner  | Process | Supply (V) | Temperature (C) | res_high_po and MIM |
|---------|---------|------------|-----------------|---------------------|
| tt      | tt      | 1.80       | 27              | typical             |
| ss_cold | ss      | 1.62       | 0               | high                |
| ss_hot  | ss      | 1.62       | 70              | high                |
| ff_cold | ff      | 1.98       | 0               | low                 |
| ff_hot  | ff      | 1.98       | 70              | low                 |

The tables of this section are generated by `make datasheet`, which runs `scripts/datasheet_table.py` on a sign-off run's `spec/table.md` and `spec/values.csv`, and are not edited by hand. Worst is the value with the least margin to the limit over every corner, mismatch sample and parameter that the run holds, and Corner names where it occurred. Typical is the worst value at tt with nominal devices, and is blank for a row that is run only under mismatch. View names the netlist. ifamp extracted means the IF amplifier's extracted layout with the other blocks as schematics, schematic means schematics only, and RTL and model means the logic in Icarus against the model's LO part. A row marked stretch is printed and gates nothing.

<!-- electrical table begin: generated by scripts/datasheet_table.py, edit that script -->

The tables below are generated by `scripts/datasheet_table.py` from the `spec/table.md` and `spec/values.csv` written by the CI run of commit e3f9e73. They hold the 70 rows of that run.

The specification's rows are listed below.

| Row                  | Parameter                                                                                                 | Limit                       | Worst  | Typical | Unit | Corner           | View            | Bench        | Status          |
|----------------------|-----------------------------------------------------------------------------------------------------------|-----------------------------|--------|---------|------|------------------|-----------------|--------------|-----------------|
| chain_decode_typ     | Whole chain decodes 0 1011 0 at 2 Mb/s from -50 dBm at 2.44 GHz with the searched LO code, typical corner | at most 0                   | 0      | 0       | bits | tt prf_dbm=-50   | ifamp extracted | chain        | met             |
| chain_decode         | Whole chain decodes 0 1011 0 at 2 Mb/s from -50 dBm at 2.44 GHz with the searched LO code                 | at most 0                   | 0      | 0       | bits | tt prf_dbm=-50   | ifamp extracted | chain        | met             |
| supply_current       | Total supply current while receiving, from the chain transient                                            | at most 2                   | 1.7831 | 1.7831  | mA   | tt prf_dbm=-50   | ifamp extracted | chain        | met             |
| lo_window            | Distance of the nearest LO code from 2.415 GHz, so some code lands within 2.405 to 2.425 GHz              | at most 10                  | 4.485  | 1.649   | MHz  | ff_hot           | schematic       | lo_sweep     | met             |
| lo_step              | Largest frequency difference between adjacent LO codes                                                    | at most 20                  | 16.13  | 11.91   | MHz  | ff_cold          | schematic       | lo_sweep     | met             |
| prescaler_divide     | Prescaler input to output period ratio for inputs from 2.2 to 2.7 GHz                                     | at least 15.9, at most 16.1 | 16     | 16      |      | tt fin_ghz=2.2   | schematic       | prescaler    | met             |
| if_gain              | Least differential gain of the IF amplifier from 5 to 50 MHz                                              | at least 40                 | 42.011 | 44.064  | dB   | ss_cold          | ifamp extracted | ifamp_ac     | met             |
| if_offset            | Magnitude of the IF amplifier's differential output offset, fixed-seed mismatch, no trim                  | at most 40                  | 16.227 |         | mV   | ff_hot sample 16 | ifamp extracted | ifamp_offset | met             |
| if_noise             | IF amplifier input-referred noise integrated from 5 to 50 MHz                                             | at most 150                 | 90.046 | 78.525  | uV   | ss_hot           | ifamp extracted | ifamp_noise  | met             |
| rf_noise_figure      | Noise figure of the RF gain stage from the 50 ohm port at 2.44 GHz, .noise                                | at most 10                  | 4.5957 | 4.0741  | dB   | ff_hot           | ifamp extracted | rf_noise     | met             |
| rf_stability         | Phase margin of the RF gain stage's feedback loop                                                         | at least 45                 | 108.71 | 115.04  | deg  | ss_cold          | ifamp extracted | rf_stb       | met             |
| g_loop_stability     | Phase margin of the servo that holds the mixer's node g                                                   | at least 45                 | 76.312 | 79.023  | deg  | ss_cold          | ifamp extracted | g_loop       | met             |
| startup              | Time from the supply reaching 90% until the bias reference, the LO and the mixer's node g have settled    | at most 1000                | 506.1  | 231.6   | ns   | ss_hot           | ifamp extracted | startup      | met             |
| model_gain           | Magnitude of the model's IF gain at 25 MHz less the transistors'                                          | at most 1                   | 0.024  | 0.005   | dB   | ff_hot           | model           | model        | met             |
| logic_failures       | Failed checks of the self-checking logic bench around the model                                           | at most 0                   | 0      | 0       |      | tt               | RTL and model   | logic        | met             |
| logic_reset          | Outputs unknown after reset in the Icarus reset test                                                      | at most 0                   | 0      | 0       |      | tt               | RTL and model   | logic        | met             |
| flow_setup_slack     | Worst setup slack of the routed logic at the slow and fast corners                                        | at least 0                  | 2.241  | 2.241   | ns   | tt               | routed logic    | flow         | met             |
| flow_hold_slack      | Worst hold slack of the routed logic at the slow and fast corners                                         | at least 0                  | 0.2188 | 0.2188  | ns   | tt               | routed logic    | flow         | met             |
| flow_drc             | Routing and DRC violations of the logic after detailed routing                                            | at most 0                   | 0      | 0       |      | tt               | routed logic    | flow         | met             |
| sensitivity_estimate | Noise-limited sensitivity, an estimate from .noise                                                        | at most -70                 | -65.5  | -68     | dBm  | ff_hot           | ifamp extracted | sens         | missed, stretch |
| chain_decode_55      | Whole chain decodes 0 1011 0 at 2 Mb/s from -55 dBm                                                       | at most 0                   | 0      | 0       | bits | tt prf_dbm=-55   | ifamp extracted | chain        | met, stretch    |

The project's own rows, added where the design review found a case that the specification's rows miss, are listed below.

| Row                           | Parameter                                                                                                                                               | Limit                           | Worst   | Typical | Unit | Corner             | View            | Bench           | Status |
|-------------------------------|---------------------------------------------------------------------------------------------------------------------------------------------------------|---------------------------------|---------|---------|------|--------------------|-----------------|-----------------|--------|
| noisy_zeros                   | '0' bits decoded as 0 with seeded port noise scaled to the estimated receiver noise figure                                                              | at most 0                       | 0       | 0       | bits | tt                 | ifamp extracted | chain_noisy     | met    |
| if_output_noise               | Noise at the IF amplifier output with no carrier, from the noisy chain                                                                                  | at most 40                      | 22.48   | 22.48   | mV   | tt                 | ifamp extracted | chain_noisy     | met    |
| first_bit_margin              | Time from data's recovery after the LO start to the first bit's hold window                                                                             | at least 100                    | 500     | 500     | ns   | tt prf_dbm=-50     | ifamp extracted | chain           | met    |
| chain_lo_div                  | Distance of the LO that the receiver sees during the pattern, sixteen times lo_div, from the search's count                                             | at most 2                       | 0.87    | 0.03    | MHz  | ff_hot prf_dbm=-50 | ifamp extracted | chain           | met    |
| lo_leak                       | LO at the IF amplifier's first gates with no carrier, peak                                                                                              | at most 20                      | 4.307   | 3.698   | mV   | ff_hot             | ifamp extracted | lo_leak         | met    |
| prescaler_range_low           | Prescaler divides by 16 at the corner's lowest ring frequency, loaded ring at code 0                                                                    | at least 15.9, at most 16.1     | 16      | 16      |      | tt                 | schematic       | prescaler_range | met    |
| prescaler_range_high          | Prescaler divides by 16 at the corner's highest ring frequency, loaded ring at code 511                                                                 | at least 15.9, at most 16.1     | 16      | 16      |      | ff_hot             | schematic       | prescaler_range | met    |
| gain_nmos_on                  | Drain current of the gain stage NMOS with the board match in place                                                                                      | at least 100                    | 139.38  | 159.77  | uA   | ff_cold            | ifamp extracted | rf_noise        | met    |
| g_at_ref                      | Distance of the mixer's node g from vg_ref at the operating point                                                                                       | at most 50                      | 2.0651  | 1.8571  | mV   | ss_hot             | ifamp extracted | rf_noise        | met    |
| g_burst                       | Largest distance of node g from vg_ref during a -50 dBm burst with the LO running                                                                       | at most 50                      | 18.197  | 16.737  | mV   | ss_cold            | ifamp extracted | mixer_conv      | met    |
| startup_margin                | Start-up ready time with 20% margin on the 1000 ns row                                                                                                  | at most 800                     | 506.1   | 231.6   | ns   | ss_hot             | ifamp extracted | startup         | met    |
| mix_start_margin              | Mixer alone: node g within 20 mV of vg_ref for good, from the supply reaching 90%                                                                       | at most 800                     | 510.72  | 236.28  | ns   | ss_hot             | ifamp extracted | mix_start       | met    |
| mix_start_mismatch            | Node g ready time under mismatch                                                                                                                        | at most 800                     | 570.8   |         | ns   | ss_hot sample 2    | ifamp extracted | mix_start       | met    |
| g_late                        | Largest distance of node g from vg_ref from 800 ns after the supply through the end of both start-up phases                                             | at most 20                      | 13.206  | 12.102  | mV   | ff_hot             | ifamp extracted | mix_start       | met    |
| g_loop_phases                 | Phase margin of the node g servo in the power-up phase, the settling phase and the handover to the final loop                                           | at least 45                     | 54.673  | 55.038  | deg  | ss_cold phase=0    | ifamp extracted | g_loop_fast     | met    |
| g_loop_gain                   | Low-frequency loop gain of the node g servo, so a margin is never read off a loop that has collapsed                                                    | at least 10                     | 477.93  | 682.46  |      | ff_hot             | ifamp extracted | g_loop          | met    |
| g_loop_phases_gain            | Low-frequency loop gain of the node g servo in every start-up phase                                                                                     | at least 10                     | 529.8   | 751.93  |      | ff_hot phase=5     | ifamp extracted | g_loop_fast     | met    |
| rf_loop_gain                  | Low-frequency gain of the RF gain stage's self-bias loop                                                                                                | at least 5                      | 15.915  | 18.053  |      | ff_hot             | ifamp extracted | rf_stb          | met    |
| input_cap                     | Mixer input capacitance at rf_in at 2.44 GHz                                                                                                            | at most 80                      | 34.102  | 33.146  | fF   | ss_hot             | ifamp extracted | rf_input        | met    |
| input_match                   | S11 at the 50 ohm port through the board match at 2.44 GHz                                                                                              | at most -10                     | -11.725 | -12.528 | dB   | ss_cold            | ifamp extracted | rf_input        | met    |
| detector_step                 | Detector step with a limiting 25 MHz burst over the slicer's measured trip                                                                              | at least 2                      | 2.4956  | 2.6195  |      | ss_hot             | ifamp extracted | envdet_step     | met    |
| slicer_tail                   | Least voltage across the slicer's PMOS tail source during a limiting burst                                                                              | at least 0.15                   | 0.22275 | 0.32749 | V    | ss_cold            | ifamp extracted | envdet_step     | met    |
| detector_step_mismatch        | Detector step over the slicer's measured trip, fixed-seed mismatch of detector, slicer and IF amplifier                                                 | at least 2                      | 2.36    |         |      | ss_hot sample 3    | ifamp extracted | envdet_step     | met    |
| slicer_hysteresis_low         | Slicer hysteresis under fixed-seed mismatch, enough to keep the detector's noise from toggling data                                                     | at least 10                     | 14.046  |         | mV   | ff_cold sample 4   | ifamp extracted | envdet_step     | met    |
| slicer_hysteresis_high        | Slicer hysteresis under fixed-seed mismatch, small against the trip so a '1' still releases                                                             | at most 40                      | 28.364  |         | mV   | ss_cold sample 6   | ifamp extracted | envdet_step     | met    |
| if_gain_floor                 | IF amplifier gain at 25 MHz, the low end of its spread over corners                                                                                     | at least 40                     | 43.479  | 45.063  | dB   | ss_cold            | ifamp extracted | ifamp_ac        | met    |
| if_gain_ceiling               | IF amplifier gain at 25 MHz, at most 47 dB so the receiver's own noise stays below the limiting level                                                   | at most 47                      | 46.878  | 45.063  | dB   | ff_hot             | ifamp extracted | ifamp_ac        | met    |
| model_hp_pole                 | High-pass pole of each of the IF model's five stages, fitted from .ac; five such poles lose 1.3 dB at the 5 MHz band edge                               | at most 1.25                    | 0.9804  | 0.7468  | MHz  | ff_cold            | model           | model           | met    |
| search_top_2412               | A ring topping at 2412 MHz ends at code 511 with no cal_fail                                                                                            | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_start_2418             | A ring starting at 2418 MHz ends at code 0 with no cal_fail                                                                                             | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_top_2400               | A ring topping at 2400 MHz ends at code 511 with cal_fail                                                                                               | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_table_tt               | The loaded ring's lo_sweep table at tt ends at the code nearest 2415 MHz, with cal_fail only if that code lies outside 2405 to 2425 MHz                 | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_table_ss_cold          | The loaded ring's lo_sweep table at ss_cold ends at the code nearest 2415 MHz, with cal_fail only if that code lies outside 2405 to 2425 MHz            | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_table_ss_hot           | The loaded ring's lo_sweep table at ss_hot ends at the code nearest 2415 MHz, with cal_fail only if that code lies outside 2405 to 2425 MHz             | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_table_ff_cold          | The loaded ring's lo_sweep table at ff_cold ends at the code nearest 2415 MHz, with cal_fail only if that code lies outside 2405 to 2425 MHz            | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_table_ff_hot           | The loaded ring's lo_sweep table at ff_hot ends at the code nearest 2415 MHz, with cal_fail only if that code lies outside 2405 to 2425 MHz             | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| search_prescaler_skip         | A prescaler dividing by 32 above 2.4 to 4.4 GHz ends in cal_fail or in the window, at every corner's table                                              | at most 0                       | 0       | 0       |      | tt                 | RTL and model   | logic           | met    |
| lo_high                       | Least peak of any LO tap (lo_p, lo_n, lo_clk) in any period, as a fraction of vdd, at the code nearest 2415 MHz                                         | at least 0.85                   | 1.0324  | 1.0394  |      | ff_hot             | schematic       | lo_swing        | met    |
| lo_low                        | Largest trough of any LO tap in any period, as a fraction of vdd; undershoot below vss counts against it as well                                        | at least -0.15, at most 0.15    | -0.0355 | -0.0241 |      | ss_cold            | schematic       | lo_swing        | met    |
| lo_duty_low                   | Shortest duty cycle of any LO tap at vdd/2, over about 36 periods                                                                                       | at least 40                     | 50.54   | 50.599  | %    | ss_cold            | schematic       | lo_swing        | met    |
| lo_duty_high                  | Longest duty cycle of any LO tap at vdd/2, over about 36 periods                                                                                        | at most 60                      | 52.53   | 50.765  | %    | ff_hot             | schematic       | lo_swing        | met    |
| lo_high_mismatch              | Least peak of any LO tap under mismatch                                                                                                                 | at least 0.85                   | 1.0328  |         |      | ff_cold sample 8   | schematic       | lo_swing        | met    |
| lo_low_mismatch               | Largest trough of any LO tap under mismatch                                                                                                             | at least -0.15, at most 0.15    | -0.0361 |         |      | ss_cold sample 3   | schematic       | lo_swing        | met    |
| lo_duty_low_mismatch          | Shortest duty cycle of any LO tap under mismatch                                                                                                        | at least 40                     | 44.874  |         | %    | ss_cold sample 10  | schematic       | lo_swing        | met    |
| lo_duty_high_mismatch         | Longest duty cycle of any LO tap under mismatch                                                                                                         | at most 60                      | 55.252  |         | %    | ss_cold sample 4   | schematic       | lo_swing        | met    |
| vg_ref_mismatch_ss_cold       | Vg_ref under mismatch within 10% of its nominal 0.3880 V at ss_cold (nominal bias_op run)                                                               | at least 0.3492, at most 0.4268 | 0.41593 |         | V    | ss_cold sample 7   | schematic       | bias_op         | met    |
| vg_ref_mismatch_ff_hot        | Vg_ref under mismatch within 10% of its nominal 0.3117 V at ff_hot (nominal bias_op run)                                                                | at least 0.2805, at most 0.3428 | 0.33174 |         | V    | ff_hot sample 7    | schematic       | bias_op         | met    |
| prescaler_range_low_mismatch  | Prescaler divides by 16 in each of two output periods at the lowest ring frequency, loaded ring at code 0, fixed-seed mismatch of ring and prescaler    | at least 15.9, at most 16.1     | 16      |         |      | ss_cold sample 1   | schematic       | prescaler_range | met    |
| prescaler_range_high_mismatch | Prescaler divides by 16 in each of two output periods at the highest ring frequency, loaded ring at code 511, fixed-seed mismatch of ring and prescaler | at least 15.9, at most 16.1     | 16      |         |      | ff_hot sample 1    | schematic       | prescaler_range | met    |

<!-- electrical table end -->

## 7 Supply current by block

The supply current of each block while the receiver decodes at tt is listed below with the architecture's budget. Each block was fed from vdd through its own 0 V source in the chain_waves bench, which runs the chain bench's search and deck at -50 dBm with those sources added, and each current is the mean from the start of the pattern to the end of the run (ifamp extracted, other blocks schematic, `make plots_sim`). The ring includes its LO buffers, and the IF amplifier and the detector carry the limited IF.

| Block             | Current (uA) | Budget (uA)  |
|-------------------|--------------|--------------|
| bias              | 107.1        | 60           |
| mixer             | 237.3        | 160          |
| ring              | 763.1        | 600          |
| prescaler         | 88.5         | 250          |
| ifamp             | 239.0        | 240          |
| envdet            | 27.6         | 30           |
| slicer            | 17.6         | 30           |
| Sum of the blocks | 1480.2       | 1370         |
| Total from vdd    | 1490.4       | 2000 (limit) |

The total includes about 10 uA for the kit inverter that loads lo_div in place of lo_cal and for the inverters that drive the code bits. The table predates the four-stage LO buffers, and with them the chain draws 1.783 mA at tt (supply_current, CI run of commit e3f9e73, IF amplifier extracted, other blocks schematic). The ring, the mixer and the bias exceed their budgets, and the prescaler draws about a third of its own.

## 8 LO drift and supply window

The ring draws its tuning current from vdd through its arrays, so f_LO follows the supply and the temperature after the search. The figures below were recorded before the LO buffers were changed to four tapered stages, and hold the ring at the code that lo_drift then searched at each corner, loaded by the real mixer and prescaler. With the buffers now in place the sweeps give 118, 465, 407, 24 and 22 as the codes nearest 2415 MHz (section 1 of the note "limenrx LO path"). Pushing and the supply window come from lo_drift, which runs the ring at the corner's supply and 20 mV below and above it. The supply rise and fall are the supply changes after the search that move the IF (2440 MHz minus f_LO) to 5 MHz and to 50 MHz. The drift comes from `make lo_drift_temperature`, which holds the same code while the temperature is set 10 C below and above the corner's, and is the change of f_LO over those 20 C. These are the runs recorded in section 5.3 of the note "limenrx LO path", one `signoff sim` a corner on the schematic.

| Corner  | Code | f_LO (MHz) | IF (MHz) | Pushing (MHz/mV) | Supply rise (mV) | Supply fall (mV) | Drift (MHz/C) |
|---------|------|------------|----------|------------------|------------------|------------------|---------------|
| tt      | 114  | 2413.2     | 26.8     | 2.10             | 10.4             | 11.0             | 0.76          |
| ss_cold | 454  | 2415.3     | 24.7     | 3.17             | 6.2              | 7.9              | 1.53          |
| ss_hot  | 397  | 2414.7     | 25.3     | 2.63             | 7.7              | 9.3              | 0.71          |
| ff_cold | 22   | 2408.3     | 31.7     | 1.73             | 15.6             | 10.5             | 0.84          |
| ff_hot  | 21   | 2420.2     | 19.8     | 1.53             | 9.7              | 19.7             | -0.06         |

The supply must therefore stay within 6.2 mV above and 7.9 mV below its value during the search, at the worst corner (ss_cold), for the IF of 24.7 MHz at which that run's search landed. Where a search leaves the IF elsewhere, the window on the side towards which the IF lies shrinks by its distance from 24.7 MHz over the pushing, and the search can leave the IF up to half a code step from 25 MHz. A rise moves the IF down towards 5 MHz, below which the split tails' high-pass poles cut the gain, and a fall moves it up past 50 MHz, above which the load poles cut it. The LO rises with temperature at every corner but ff_hot, where it is flat within 1.1 MHz from 60 to 80 C. At tt the IF of 26.8 MHz reaches 5 MHz after about 29 C of warming at 0.76 MHz/C, and at ss_cold after about 13 C at 1.53 MHz/C, in a straight-line extension of the drift. The project's goal of 10 mV each way is missed at ss_cold, ss_hot and ff_hot. A regulated ring supply would remove the pushing, and is the first step beyond the specification.

## 9 Typical curves

### 9.1 IF amplifier gain

The IF amplifier's differential gain from the mixer's 150 ohm outputs to the detector is shown below at the five corners. The curves come from ifamp_curve, a copy of the ifamp_ac bench that writes the whole .ac sweep, run by `make plots_sim` on the extracted IF amplifier with the bias block and the detector as schematics. Its 25 MHz gain equals ifamp_ac's at every corner (43.48 to 46.88 dB).

![IF amplifier gain at the five corners](ifamp_gain.png)

*Figure 1. Differential gain of the IF amplifier against frequency at the five corners (ifamp_curve, signoff sim, ifamp extracted). The shaded band is 5 to 50 MHz and the dashed line is the 40 dB limit.*

### 9.2 LO frequency against code

The loaded ring's frequency at every code is shown below with the step between adjacent codes. The ring drives the gate loads of the mixer switches and the prescaler, and the code bits come from kit inverters. At every corner the sweep gave the same nearest code and largest step as section 5.1 of the note "limenrx LO path", for example code 114 and 12.04 MHz at tt.

![LO frequency and step against code](lo_tuning.png)

*Figure 2. f_LO against code and the step between adjacent codes at the five corners (lo_sweep, `signoff sim` of up to two corners a run, schematic). The band in the upper plot is 2405 to 2425 MHz and the dashed line in the lower plot is the 20 MHz step limit.*

### 9.3 Receiver waveforms

The whole receiver decoding 0 1011 0 from -50 dBm at tt is shown below (chain_waves at tt, commit f906e97, IF amplifier extracted). The LO starts at 0 ns at the searched code from an operating point in which both mixer switches conduct, so the IF output stays quiet from the start, and the pattern starts at 300 ns.

![Receiver waveforms at tt](chain_waves.png)

*Figure 3. The receiver decoding 0 1011 0 from -50 dBm at tt (chain_waves, signoff sim at tt, ifamp extracted, other blocks schematic). From the top, the panels show the peak voltage at the antenna port in 2 ns bins, the IF amplifier's differential output, the detector outputs env and env_ref, and data. The search kept code 114 (2413.2 MHz), and every bit decoded.*

### 9.4 IF amplifier layout

The drawn IF amplifier is shown below. It is 400.3 by 457.7 um, and its MIM capacitors take 64% of the area.

![IF amplifier layout](ifamp_layout.png)

*Figure 4. Layout of the IF amplifier drawn by `layout/ifamp.py` (diffusion, poly, li, met1, met2 and the MIM plates), as checked by `signoff run signoff/ifamp.toml` with no DRC violation and an LVS match.*

## 10 Selectivity

A second carrier anywhere near the LO is converted into the IF band and read as a '1'. The level of a second carrier that makes a '0' bit read '1', against its offset from the LO, is listed below. It comes from the receiver model at tt (`make selectivity`, model fitted by the model bench at tt and run in Verilator, searched code 114, noise on with seed 1, 400 bits a level, `doc/records/selectivity.csv`), taken after the Verilator seed repair of section 11, with the second carrier on during the '0' bits of a PRBS15 pattern whose '1' bits carry the wanted -50 dBm at 2440 MHz. Each level was bisected over -100 to 0 dBm to 0.1 dB, and the board match's response at the second carrier's frequency is included.

| Offset from the LO (MHz) | -200  | -80   | -50   | -12.8 | -5    | -1    | +1    | +5    | +12.8 | +50   | +80   | +200  |
|--------------------------|-------|-------|-------|-------|-------|-------|-------|-------|-------|-------|-------|-------|
| Level for a '1' (dBm)    | -41.4 | -56.5 | -58.6 | -60.2 | -61.0 | -53.6 | -53.8 | -60.9 | -60.1 | -58.6 | -56.2 | -40.5 |

A carrier 2 to 80 MHz from the LO on either side is read as '1' from -61 to -56 dBm, about the level at which a wanted carrier is decoded. Offsets are taken from the model's LO, 2415.46 MHz, which sits 0.22 MHz above the table's 2415.24 MHz because the LO part rounds its half period to 1 ps. The IF amplifier's limiting response is flat from its high-pass corners near 0.75 MHz to its load poles near 190 MHz, so the 5 and 50 MHz band edges do not show in the curve, and only the board match (3 dB down at 200 MHz above the LO) and the high-pass poles within 1 MHz of the LO raise the level. The receiver therefore relies on the protocol, not on filtering, to reject another 2.4 GHz radio within about 100 MHz.

![Selectivity](selectivity.png)

*Figure 5. Level of a second carrier that makes a '0' read '1' against its offset from the LO (make selectivity, model at tt).*

The transistor point for this curve is the chain at tt with a second carrier 12.8 MHz above the searched LO during the '0' bits, at the model's level of -60.1 dBm (`make chain_blocker`, bench chain_blocker of `benches/records.toml`). In that run the receiver decoded every bit and read no '0' as '1', so on the transistors the level at +12.8 MHz lies above the model's -60.1 dBm, and the curve is on the safe side at that point (section 6 of the model records note).

## 11 Bit error rate

The bit error rate against input power comes from the receiver model with its fitted noise (`make ber`, model fitted by the model bench at each corner and run in Verilator, the corner's own f(code) table and searched code, noise seed 1, PRBS15 pattern, 10^4 bits a point, `doc/records/ber.csv`). The first record was wrong, because Verilator froze the noise into an offset. It was taken again with the repair described in the failure note on Verilator seeds. The least input power with no error in 10^4 bits and the power at which every '1' is lost are listed below for tt and the worst corner.

| Corner | No error in 10^4 bits at | 10^-3 at   | Every '1' lost at |
|--------|--------------------------|------------|-------------------|
| tt     | -57.7 dBm                | -57.9 dBm  | -59.7 dBm         |
| ss_hot | -55.5 dBm                | -55.6 to -55.7 dBm | -57.6 dBm   |

Every error is a '1' bit lost, and the rate rises from 10^-4 to one half of the bits (every '1') within about 2 dB. The other corners are error-free over 10^3 bits down to -55.9 dBm (ss_cold), -57.2 dBm (ff_cold) and -56.4 dBm (ff_hot). On transistors the chain decodes -55 dBm at tt (chain_decode_55), in line with the model.

![Bit error rate](ber.png)

*Figure 6. Bit error rate against input power (make ber, model, 10^4 bits a point).*

## 12 Strong input

The chain at tt from -20 dBm, the strongest input of this datasheet, decoded every bit with the searched code 114 (`make chain_strong`, ifamp extracted, other blocks schematic). The data delay grew to 138.4 ns from 99.7 ns at -50 dBm, the supply current was 1.538 mA, and the first bit kept 457 ns of margin.

## 13 Application circuit

The antenna reaches rf_in through a lumped L match on the board, as shown below. The series inductor and the shunt capacitor resonate with the mixer's own input capacitance (about 34 fF, input_cap) at 2.44 GHz and transform the gain stage's input resistance of about 11 kohm to 50 ohm with a loaded Q of 15. On chip, a 1.25 pF MIM capacitor blocks DC at rf_in, so the inductor does not tie the gain stage's gate to the antenna.

```
                 L 48.66 nH (Q 30)
 antenna 50 ohm ───────/\/\/\──────────┬───────► rf_in
                                       │
                                    C 54.6 fF (Q 100)
                                       │
                                      vss
```

The parts and the other connections are listed below. Every RF bench and the chain use exactly these parts, with the loss of each part at 2.44 GHz as a series resistor (`benches/board_match.spice`).

| Part or connection | Value                       | Loss at 2.44 GHz                                  |
|--------------------|-----------------------------|---------------------------------------------------|
| Series inductor    | 48.66 nH, 0402 wire-wound   | Q 30, 24.9 ohm in series (746 ohm of reactance)   |
| Shunt capacitor    | 54.6 fF, C0G, rf_in to vss  | Q 100, 11.9 ohm in series (1194 ohm of reactance) |
| ibias              | 10 uA into the pin from vdd |                                                   |
| clk_ref            | 16 MHz, CMOS                |                                                   |
| c8 to c0           | from lo_cal's code[8:0]     |                                                   |
| lo_div             | to lo_cal's lo_div          |                                                   |

With these parts the match gives S11 of -11.73 dB or better, at ss_cold, and a noise figure of 4.60 dB or less, at ff_hot, over the corners (input_match and rf_noise_figure, last whole sign-off run, IF amplifier extracted, other blocks schematic). The losses of the real parts cost about 2 dB of gate voltage against a lossless match (design review, R15).

## 14 Limitations

The receiver has the limitations below. The open items among them also stand in the project's pending list.
- The LO is free-running. After the search it moves 1.5 to 3.2 MHz per mV of supply and up to 1.5 MHz per C, so the receiver keeps the carrier in its IF band only within the supply and temperature windows of section 8, and a search must precede every listen.
- The single-balanced mixer has no image rejection, and the limited IF response is flat from about 1 to 100 MHz. A carrier 2 to 80 MHz above or below the LO makes '0' bits read '1' from -61 to -56 dBm (section 10, model), so a 2.4 GHz radio nearby can do so (design review, R20).
- Only the IF amplifier is drawn. The mixer, ring, prescaler, detector, slicer and bias are schematics with estimated wire loads. The search logic is routed by the kit's stock OpenROAD flow, whose LVS step is left out because it fails as installed.
- The noise figure and the sensitivity are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The mixer core's own noise is left out. The estimated sensitivity is -65.5 dBm at the worst corner, ff_hot, against the stretch target of -70 dBm (sensitivity_estimate, last whole sign-off run, IF amplifier extracted, other blocks schematic).
- On transistors the chain decodes the pattern 0 1011 0 once at each corner. The bit error rate comes from the model (section 11).
- At two crossed corners the IF gain leaves its limits. It falls to 39.73 dB at sf, 0 C, 1.62 V against at least 40 dB, and reaches 48.25 dB at 25 MHz at fs, 70 C, 1.98 V against at most 47 dB (make crossings, extracted), because the tail currents of stages 2 to 5 follow the supply.
- Under fixed-seed mismatch the ring's step at the carry into bit 5 or bit 6 reaches 21 to 34 MHz at ff_cold in four of five samples, against 20 MHz (make lo_sweep_mismatch, schematic).
- On transistors the whole chain runs under fixed-seed mismatch at two corners only. With the four-stage LO buffers, 5 samples at ss_cold and 5 at ff_cold each search into the window and decode every bit (make chain_mismatch on commit 1e5ec77, two of its runs repeated by hand, note "limenrx corners, crossings and mismatch", section 4.1). With the earlier buffers two of three samples at ss_cold decoded no '1' (design review, R22).
- The LO buffers draw about 270 uA more than the figures of section 7, which predate them (ring 979 uA at tt in lo_sweep at code 118). The chain with them draws 1.783 mA at tt (supply_current, CI run of commit 1e5ec77), within the 2.0 mA limit, and 2.030 mA at ff_hot, where no limit applies.
- The supply must rise within 3 us, and a supply dip can disturb the mixer servo's start-up phases (section 5).
- The bias draws 107 uA, the mixer 236 uA and the ring 763 uA at tt, against budgets of 60, 160 and 600 uA (section 7). The total stays within the 2.0 mA limit.
