# limenrx corners, crossings and mismatch

## 1 Corners

The receiver is signed off at five locked corners. They pair slow devices with a low supply and high res_high_po and MIM, and fast devices with a high supply and low res_high_po and MIM, which are the combinations that set the LO range, the headroom and the IF gain spread.

| Corner  | Process | Supply (V) | Temperature (C) | res_high_po and MIM |
|---------|---------|------------|-----------------|---------------------|
| tt      | tt      | 1.80       | 27              | typical             |
| ss_cold | ss      | 1.62       | 0               | high                |
| ss_hot  | ss      | 1.62       | 70              | high                |
| ff_cold | ff      | 1.98       | 0               | low                 |
| ff_hot  | ff      | 1.98       | 70              | low                 |

Rows with mismatch draw fixed-seed samples at the corners that each row names. The sample counts are chosen to fit the CI run and are given in section 4.

## 2 Crossed corners

The specification's ranges also allow the opposite pairings. The ten corners below cross them and are defined in `benches/crossings.toml`, which includes the receiver configuration, so every row is judged there with its own limit. They are run by `make crossings`, outside CI.

| Crossing     | Process | Supply (V) | Temperature (C) | res_high_po and MIM |
|--------------|---------|------------|-----------------|---------------------|
| x_ss_cold_hv | ss      | 1.98       | 0               | high                |
| x_ff_hot_lv  | ff      | 1.62       | 70              | low                 |
| x_tt_rc_high | tt      | 1.80       | 27              | high                |
| x_tt_rc_low  | tt      | 1.80       | 27              | low                 |
| x_ss_rc_low  | ss      | 1.62       | 0               | low                 |
| x_ff_rc_high | ff      | 1.98       | 70              | high                |
| x_sf_cold_lv | sf      | 1.62       | 0               | typical             |
| x_sf_hot_hv  | sf      | 1.98       | 70              | typical             |
| x_fs_cold_lv | fs      | 1.62       | 0               | typical             |
| x_fs_hot_hv  | fs      | 1.98       | 70              | typical             |

### 2.1 Bias, IF amplifier, detector and slicer

The figures below come from `make crossings` on the extracted IF amplifier, with the other blocks as schematics. The IF gain is the least from 5 to 50 MHz (if_gain, at least 40 dB), the 25 MHz gain is held to at most 47 dB (if_gain_ceiling), the noise is input-referred from 5 to 50 MHz (if_noise, at most 150 uV), the step is the detector's over the slicer's trip (detector_step, at least 2), and the tail is the slicer's least headroom during a burst (slicer_tail, at least 0.15 V). The bias reference settled before the supply reached 90% at every crossing but x_ss_rc_low, where it took 11 ns more (bias_startup).

| Crossing     | IF gain (dB) | 25 MHz gain (dB) | Noise (uV) | Step ratio | Slicer tail (V) | Data fall (ns) | Holds |
|--------------|--------------|------------------|------------|------------|-----------------|----------------|-------|
| x_ss_cold_hv | 45.43        | 46.89            | 74.5       | 2.78       | 0.459           | 168            | yes   |
| x_ff_hot_lv  | 42.89        | 43.54            | 83.0       | 2.51       | 0.205           | 102            | yes   |
| x_tt_rc_high | 43.07        | 44.58            | 84.1       | 2.55       | 0.363           | 164            | yes   |
| x_tt_rc_low  | 44.91        | 45.52            | 72.3       | 2.70       | 0.279           | 106            | yes   |
| x_ss_rc_low  | 43.17        | 43.76            | 70.5       | 2.82       | 0.169           | 110            | yes   |
| x_ff_rc_high | 43.88        | 45.46            | 91.1       | 2.48       | 0.508           | 160            | yes   |
| x_sf_cold_lv | 39.73        | 40.68            | 84.1       | 2.36       | 0.188           | 134            | no, IF gain |
| x_sf_hot_hv  | 44.41        | 45.43            | 84.4       | 2.52       | 0.423           | 128            | yes   |
| x_fs_cold_lv | 43.69        | 44.70            | 74.9       | 2.72       | 0.238           | 139            | yes   |
| x_fs_hot_hv  | 47.20        | 48.25            | 78.2       | 2.75       | 0.478           | 132            | no, 25 MHz gain |

### 2.2 LO and prescaler

The prescaler divided by 16.00 at the loaded ring's lowest and highest frequency at every crossing (prescaler_range). The ring's range is listed below, with the full sweep (lo_sweep) at the four crossings that move the range and the step most. A crossing marked range covers 2405 to 2425 MHz between its end codes, and its step was not swept.

| Crossing     | Code 0 (MHz) | Code 511 (MHz) | Nearest to 2415 (MHz off) | Largest step (MHz) | Holds |
|--------------|--------------|----------------|---------------------------|--------------------|-------|
| x_ss_cold_hv | 1414         | 3566           | not swept                 | not swept          | range |
| x_ff_hot_lv  | 1620         | 3528           | not swept                 | not swept          | range |
| x_tt_rc_high | 1386         | 3434           | not swept                 | not swept          | range |
| x_tt_rc_low  | 1638         | 3661           | not swept                 | not swept          | range |
| x_ss_rc_low  | 1159         | 2648           | 0.09                      | 9.3                | yes   |
| x_ff_rc_high | 1819         | 4316           | 1.40                      | 14.2               | yes   |
| x_sf_cold_lv | 1054         | 2778           | 1.15                      | 9.8                | yes   |
| x_sf_hot_hv  | 1696         | 3935           | not swept                 | not swept          | range |
| x_fs_cold_lv | 1279         | 3030           | not swept                 | not swept          | range |
| x_fs_hot_hv  | 1769         | 3999           | 3.69                      | 13.5               | yes   |

### 2.3 Mixer and start-up

The mixer's figures below come from `make crossings` on the schematic. The phase margin is the least over the servo's final loop and its six start-up configurations (g_loop, g_loop_fast, at least 45 degrees), and the self-bias loop's is from rf_stb. The start-up column is the time from the supply at 90% until the bias, the LO and node g have settled (startup, at most 800 ns for the project's margin row), and it was run before the transconductor replica was widened (see the failure note on the mixer replica), which moved the stack current by up to 25% at the crossings. The NF column alone comes from rf_noise at commit e3f9e73 at the ten crossings (`signoff sim benches/crossings.toml rf_noise --samples 0`, IF amplifier extracted, other blocks schematic), which refers the port's noise to a 290 K source.

| Crossing     | NF (dB) | S11 (dB) | Gain NMOS (uA) | g from vg_ref (mV) | Servo margin (deg) | RF loop margin (deg) | Start-up (ns) | Holds |
|--------------|---------|----------|----------------|--------------------|--------------------|----------------------|---------------|-------|
| x_ss_cold_hv | 3.69    | -11.6    | 155            | 1.6                | 45.5               | 100                  | 97            | yes   |
| x_ff_hot_lv  | 4.67    | -13.6    | 164            | 2.1                | 65.5               | 130                  | 227           | yes   |
| x_tt_rc_high | 3.91    | -12.3    | 167            | 1.9                | 54.5               | 109                  | 311           | yes   |
| x_tt_rc_low  | 4.28    | -12.5    | 151            | 1.8                | 55.0               | 122                  | 92            | yes   |
| x_ss_rc_low  | 4.08    | -12.2    | 132            | 1.7                | 49.2               | 121                  | 346           | yes   |
| x_ff_rc_high | 4.23    | -13.3    | 199            | 2.1                | 60.8               | 113                  | 55            | yes   |
| x_sf_cold_lv | 3.77    | -12.4    | 156            | 1.5                | 56.1               | 119                  | 342           | yes   |
| x_sf_hot_hv  | 4.32    | -12.3    | 200            | 1.7                | 54.3               | 115                  | 500           | yes   |
| x_fs_cold_lv | 3.92    | -12.9    | 127            | 2.1                | 56.4               | 116                  | 549           | yes   |
| x_fs_hot_hv  | 4.47    | -12.7    | 168            | 2.2                | 56.4               | 111                  | 390           | yes   |

The servo's power-up configuration keeps only 45.5 degrees at x_ss_cold_hv. Before the replica was widened, its loop gain in that configuration fell to 3.4 at x_sf_hot_hv, below the row's 10, and it holds 520 or more at every crossing now.

## 3 Findings at the crossings

Two blocks failed at a crossing on their first run. The slicer's tail kept 0.127 V during a burst at x_ss_rc_low and 0.140 V at x_sf_cold_lv, against at least 0.15 V, because the constant-gm core runs its largest current with low resistors while the slow PMOS pair needs its largest Vsg. The slicer pair was widened from 20 um to 80 um, and the tail now keeps 0.169 V there (section 2.1).

The IF amplifier still misses at two crossings. Its least gain is 39.73 dB at x_sf_cold_lv, against at least 40 dB, and its 25 MHz gain is 48.25 dB at x_fs_hot_hv, against at most 47 dB. Most of the spread comes from the supply, not from the process: at tt the 25 MHz gain is 43.19, 45.06 and 46.53 dB at 1.62, 1.80 and 1.98 V (ifamp_ac with `--at vdd`, extracted), and 44.74, 45.06 and 45.48 dB at 0, 27 and 70 C. Each stage's output sits a fixed drop below the supply, so the tail current sources of stages 2 to 5 see every millivolt of supply as drain voltage, and their channel-length modulation raises the tail currents with the supply. The crossings that pair a slow NMOS with a low supply, or a fast NMOS with a high supply, add the process spread to that. The locked corners do not combine them, because ss is locked at 1.62 V and ff at 1.98 V. The repair is a tail current that does not follow the supply, such as a cascoded tail or a longer tail device fed from a core unit of the same length, and it changes the drawn amplifier. Both crossings are listed in `signoff/pending` with their figures until then.

## 4 Mismatch

The rows and make targets below draw fixed-seed mismatch. Rows run in every CI run, and make targets are run by hand and recorded here, failures too. Every figure is the worst over the samples.

| Figure                                  | Run                                   | Samples and corners        | Worst                      | Limit         | Holds |
|-----------------------------------------|---------------------------------------|----------------------------|----------------------------|---------------|-------|
| IF output offset (if_offset)            | ifamp_offset, extracted               | 30 at each of five corners | 12.1 mV                    | 40 mV at most | yes   |
| Detector step over trip                 | envdet_step (detector_step_mismatch)  | 10 at each of five corners | 2.31 at ss_hot             | 2 at least    | yes   |
| Slicer hysteresis                       | envdet_step (slicer_hysteresis_low, _high) | 10 at each of five corners | 17.1 to 32.4 mV        | 10 to 40 mV   | yes   |
| Node g ready (mix_start_mismatch)       | mix_start                             | 10 at ss_hot and ss_cold   | 728 ns at ss_hot           | 800 ns at most | yes  |
| Node g ready, by hand                   | mix_start                             | 10 at ff_cold              | 418 ns                     | 800 ns at most | yes  |
| Node g from vg_ref, by hand             | rf_noise                              | 10 at ff_cold              | 6.2 mV                     | 50 mV at most | yes   |
| Gain NMOS current, by hand              | rf_noise                              | 10 at ff_cold              | 111 uA                     | 100 uA at least | yes |
| Servo loop gain, by hand                | g_loop                                | 10 at ff_cold              | 490                        | 10 at least   | yes   |
| Largest LO step (make lo_sweep_mismatch) | lo_sweep                             | 5 at ss_cold               | 19.1 MHz                   | 20 MHz at most | yes  |
| Largest LO step (make lo_sweep_mismatch) | lo_sweep                             | 5 at ff_cold               | 34.4 MHz in 4 of 5 samples | 20 MHz at most | no   |
| LO levels and duty (lo_swing)          | lo_high, lo_low, lo_duty_low, lo_duty_high and their _mismatch rows | nominal at five corners, 10 at ss_cold and ff_cold | high 1.033 vdd, low -0.018 vdd, duty 44.9 to 55.3% | 0.85 vdd, 0.15 vdd, 40 to 60% | yes |
| vg_ref (vg_ref_mismatch_ss_cold, _ff_hot) | bias_op                           | 10 at ss_cold and ff_hot   | 7.2% from nominal          | 10% at most   | yes   |
| Prescaler at the range ends (prescaler_range_low_mismatch, _high_mismatch) | prescaler_range | 5 at ss_cold and ff_hot | 15.9997 to 16.0001 | 15.9 to 16.1 | yes |
| Searched LO (make chain_mismatch)       | chain, search on the receiver deck    | 5 at ss_cold, 5 at ff_cold | 2409.99 to 2419.62 MHz, no cal_fail | 2405 to 2425 MHz | yes |
| Chain bit errors (make chain_mismatch)  | chain, extracted IF amplifier         | 5 at ss_cold, 5 at ff_cold | 0 in every sample (section 4.1) | 0 | yes |

The IF, detector and slicer figures come from runs on the extracted IF amplifier with the other blocks as schematics. The mixer figures come from the schematic after the servo change recorded in the design review table (S2 and S5). The misses are listed in `signoff/pending` with their figures. The LO step misses at the carries into bits 5 and 6, where a bit 5 leg of 0.35 um res_high_po must match the sum of the five legs below it. The ff_cold rows by hand (mix_start, rf_noise and g_loop with 10 samples each, `signoff sim ... --corner ff_cold --samples 10`) were run again with the eight-finger transconductor replica and now hold. Before it, the gain NMOS current fell to 70 uA and node g took 1.9 us in 2 of 10 samples.

The chain under mismatch (`make chain_mismatch`, run again with the eight-finger replica and the pattern from 900 ns) still decodes no '1' in samples 1 and 3 at ss_cold (bit error mask 22, the three '1' bits), while sample 2 and the nominal run decode every bit. Every sample draws 1.221 to 1.226 mA against 1.309 mA nominal, and the search keeps codes 441 to 460 (2414.5 to 2415.4 MHz). Short benches with three samples at ss_cold hold (gain NMOS current 130 to 157 uA and node g within 6.4 mV of vg_ref in rf_noise, servo loop gain 795 or more in g_loop, IF gain 40.2 dB or more in ifamp_ac, detector step 2.38 times the trip or more in envdet_step), so the cause lies in the chain's own run. The draws of a sample differ between benches, because each bench holds other devices.

Five runs narrowed the cause, each on the sample's own chain deck (IF amplifier extracted, other blocks schematic). First, the ring in the receiver deck of samples 1 and 3 runs at 2414.61 and 2415.35 MHz (60 ns of each sample's chain deck at a 10 ps step, read at lo_div), within 0.1 MHz of what their searches measured, so the searched code is right. Second, 1.9 us of the chain of sample 1 and of the nominal run at ss_cold, with the earlier start (ring phases held at 0 and vdd) and the mixer and IF nodes saved, show node g 250 mV above vg_ref from about 500 ns on in sample 1, against 20 to 40 mV in the nominal run, while the servo's held output (yhold) stays within 20 mV of its operating point. In that run the IF swing into the amplifier during a '1' is 7.4 mV peak to peak against 13.1 mV, the limited output 360 mV against 860 mV, and the detector's step 36 to 40 mV against 120 mV, which the slicer does not take as a '1'. Third, the chain with its new start (both ring phases high in the operating point, pattern from 300 ns) again decodes no '1' in samples 1 and 3 (recovery 363 and 399 ns) and every bit in sample 2 and the nominal run.

Two more runs of samples 1 and 3, with the new start and the pattern moved to 1.8 us (4.8 us of transient each, one ngspice run of each sample's chain deck), tested whether node g was the cause. With the servo's phases over in the operating point, as in the chain, node g rose to 268 and 224 mV above vg_ref by 1 us and was back within 41 mV by 4.8 us. With prime and timer held at 0 V in the operating point, so that the servo ran its power-up and settling phases while the LO started, as it does in use, node g stayed within 15 mV of vg_ref from 500 ns on. Both samples still decoded no '1' in both runs, and drew 1.22 mA. So node g's excursion is not the cause. In the second of these runs of sample 1, with the IF nodes saved, the IF swing into the amplifier during a '1' is 6.8 mV peak to peak, the amplifier's output 358 mV peak to peak and the detector's step 30 mV, against 13.1 mV, 860 mV and 120 mV in the nominal run with the earlier start, so both the front end's gain and the IF amplifier's output swing are lower under this sample's draws. Which devices set that has not been found yet. The miss stays in `signoff/pending`.

### 4.1 The chain under mismatch with the tapered LO buffers

The LO buffers taper over four stages (failure note on the LO buffers), and the chain searches on its own receiver deck, so a sample's search and its receiver draw the same devices: vg_ref at the operating point agrees to every printed digit between the two runs of each sample below. `make chain_mismatch` runs the nominal case and 5 fixed-seed samples at ss_cold and at ff_cold. It was run on commit 1e5ec77, whose chain bench and blocks are those of this note, with its twelve runs side by side (the target's command with -j 12 in place of its -j 6) and the noisy chain beside them, 13 simulations on 8 cores (chain at -50 dBm, IF amplifier extracted, other blocks schematic, search and receiver at a 20 ps step). Ten of its twelve runs ended. Samples 1 and 5 at ff_cold searched to codes 25 and 26 and then passed the bench's 50-minute limit in their receiver transients, so their receiver decks, as the bench wrote them in their run folders, were run again by hand with ngspice (38.5 minutes each, with 10 simulations on the 8 cores) and read by the chain bench's own code (`benches/chain.py` with its search replaced by the code, count and vg_ref that the sample's own search had kept). vg_ref agrees with the search to every printed digit in both.

| Corner and sample | Code | Searched LO (MHz) | vg_ref (mV) | lo_div from count (MHz) | Bit errors | Supply (mA) | Data delay (ns) |
|-------------------|------|-------------------|-------------|-------------------------|------------|-------------|-----------------|
| ss_cold nominal   | 479  | 2415.48           | 388.0       | 0.49                    | 0          | 1.6146      | 135.4           |
| ss_cold sample 1  | 470  | 2415.31           | 379.8       | 0.15                    | 0          | 1.5848      | 109.8           |
| ss_cold sample 2  | 479  | 2415.47           | 377.0       | 0.42                    | 0          | 1.5713      | 148.8           |
| ss_cold sample 3  | 493  | 2415.10           | 403.1       | 0.00                    | 0          | 1.6085      | 130.4           |
| ss_cold sample 4  | 457  | 2415.53           | 376.2       | 0.56                    | 0          | 1.6283      | 133.3           |
| ss_cold sample 5  | 494  | 2415.21           | 369.6       | 0.00                    | 0          | 1.5875      | 114.6           |
| ff_cold nominal   | 25   | 2410.54           | 307.2       | 0.79                    | 0          | 1.8674      | 81.3            |
| ff_cold sample 1  | 25   | 2419.43           | 300.7       | 0.50                    | 0          | 1.8389      | 67.2            |
| ff_cold sample 2  | 25   | 2409.99           | 298.2       | 0.61                    | 0          | 1.8115      | 85.6            |
| ff_cold sample 3  | 27   | 2419.62           | 319.2       | 0.54                    | 0          | 1.8623      | 83.1            |
| ff_cold sample 4  | 24   | 2419.09           | 297.6       | 0.79                    | 0          | 1.8920      | 84.4            |
| ff_cold sample 5  | 26   | 2413.11           | 292.1       | 0.11                    | 0          | 1.8385      | 64.9            |

Every sample decodes 0 1011 0 with no bit error, and data stayed low from the LO's start until the first '1' in every run (recovery 0 ns, first bit margin 500 ns). Sample 2 at ss_cold, whose prescaler had stopped at code 384 with the old buffers (failure note on the prescaler that stops), searched to code 479, and samples 1 and 3, which decoded no '1' with the old buffers, decode every bit. The runs that ended took 2550 to 2689 s of wall time each at ss_cold and 2930 to 2994 s at ff_cold, search included, on the shared machine.

A first run of the same target with ngspice's device bypass on is not part of this record: bypass let the operating point of samples 3 and 4 at ss_cold stop on a false state with vg_ref at the supply, and both then decoded no '1' (failure note on the simulator's bypass).

## 5 Device mismatch

The kit's mismatch model draws the threshold of each nfet_01v8 with a sigma of 3.356 mV um over the square root of its area, times the geometry factors (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W·L) + 0.999) with W and L in um, and that of each pfet_01v8 with 5.856 mV um over the square root of its area, unscaled. A minimum nfet (0.42 by 0.15 um) therefore has 55 mV, four times the plain rule, while an nfet of 2 by 1 um has 2.8 mV. The table below lists every device of the analog blocks whose area is under 1 um2 or whose threshold sets a swing, a duty cycle, a trip point or a switch resistance, with its sigma (`python3 scripts/device_sigma.py circuits/*.spice`, computed from the schematic sizes) and the row or make target that draws it. A row draws only the devices of its own deck, so the row named is the one whose deck decides the figure. Rows run in every CI run, and targets are run by hand.

| Block | Devices | Type and W/L (um) | Sigma (mV) | Threshold sets | Drawn by, or the reason none is needed |
|---|---|---|---|---|---|
| mixer | Xamp.XMn | nfet 6/0.15, nf 2 | 5.4 | gain NMOS current | none needed, because the self-bias loop and the node g servo absorb it (mix_start_mismatch draws it) |
| mixer | Xamp.XMi | pfet 1/0.15 | 15.1 | power-up bypass of the self-bias resistor | none needed, because its gate swings rail to rail |
| mixer | Xcore.XMsp, XMsn | nfet 5/0.15, nf 2 | 6.0 | LO switch resistance | none needed, because 6 mV against about 0.5 V of LO overdrive moves the resistance by about 1% (`make chain_mismatch`, 3 at ss_cold) |
| mixer | Xbias.XMr, Xcore.XMt | nfet 6.72/0.15 nf 8, nfet 23.52/0.15 nf 28 | 5.0, 2.5 | stack current, copied from the replica | mix_start_mismatch (10 at ss_hot and ss_cold), and the gain NMOS current by hand (rf_noise, 10 at ff_cold, section 4) |
| mixer | Xservo.XMa, XMbb, XMla, XMlb | pfet 16/1 nf 2, nfet 4/4 | 1.5, 0.9 | offset of node g from vg_ref | mix_start_mismatch (10 at ss_hot and ss_cold), and node g from vg_ref by hand (rf_noise, 10 at ff_cold) |
| mixer | Xservo.XMu, XMv, XMs, XMh | pfet 2.8/1, nfet 1.5/1, 3/1 and 0.5/1 | 3.5, 3.4, 2.2, 8.1 | trip of the start-up aid (XMu's reference against XMv's copy of XMs, with XMh's hysteresis) | mix_start_mismatch (10 at ss_hot and ss_cold), and ff_cold by hand (mix_start, 10 samples, section 4) |
| mixer | Xservo.XMf1, XMf2 | nfet 0.42/0.15, pfet 0.42/0.15 | 55.5, 23.3 | end of the power-up phase, where the ramp on prime crosses their trip | mix_start_mismatch (10 at ss_hot and ss_cold) |
| mixer | Xservo.XMw | pfet 0.42/2 | 6.4 | timer current, and so the length of the settling phase | mix_start_mismatch (10 at ss_hot and ss_cold) |
| mixer | Xservo.XMd | pfet 0.42/0.15 | 23.3 | diode of the gain PMOS's gate mirror | none needed, because the node g servo absorbs its offset |
| mixer | Xservo.XMx, XMk, XMe, XMl, XMin, XMip, XMf3, XMf4 | pfet 1/0.15, nfet 3/0.15, pfet 3/0.15, nfet and pfet 0.42/0.15 | 8.3 to 55.5 | tail and aid switches, start and prime buffers | none needed, because their gates swing rail to rail (start flips as the currents of XMu and XMv cross) |
| ring | XLP1, XLN1, XLC1, XLS1 | nfet 0.56/0.15, pfet 0.84/0.15 | 38.4, 16.5 | swing and duty of the first LO buffer stage on lo_p, lo_n and lo_clk (XLS1 and XLS2 balance b1) | lo_high_mismatch, lo_low_mismatch, lo_duty_low_mismatch and lo_duty_high_mismatch (lo_swing, 10 at ss_cold and ff_cold) |
| ring | XLP2, XLN2, XLC2, XLS2 | nfet 0.8/0.15, pfet 1.4/0.15 | 25.6, 12.8 | duty, as the second stage's trip against the first stage's edge | the lo_swing mismatch rows |
| ring | XLP3, XLN3, XLC3 | nfet 1.2/0.15, pfet 2.4/0.15 (XLC3 1/0.15, 2/0.15) | 17.2, 9.8 (20.4, 10.7) | duty, a smaller share with each faster stage | the lo_swing mismatch rows |
| ring | XLP4, XLN4, XLC4 | nfet 2.2/0.15, pfet 4.4/0.15 (XLC4 1.5/0.15, 3/0.15) | 10.4, 7.2 (14.1, 8.7) | levels at the mixer switches and the prescaler | the lo_swing mismatch rows |
| ring | XA1 to XA3, XN1 to XN3 | nfet 2.5/0.15, pfet 5/0.15 | 9.5, 6.8 | ring delay and the duty of its taps | `make lo_sweep_mismatch` (5 at ss_cold and ff_cold) for the frequency, which the search trims, and lo_swing for the duty |
| ring | XK0A to XK2B | nfet 0.6/0.15, pfet 1.2/0.15 | 35.3, 13.8 | coupling of the a and b rings, and so the phase of lo_n against lo_p | lo_swing (10 at ss_cold and ff_cold) |
| ring | XB0 to XB8, XSN | nfet 0.42/0.15 (bits 0 and 1) up to 45/0.15 nf 8 (bit 8) | 55.5 down to 1.8 | leg switch resistance in the bottom array | `make lo_sweep_mismatch` (5 at ss_cold and ff_cold), until the carry bench replaces it |
| ring | XB0 to XB8, XSP | pfet 0.42/0.15 (bit 0) up to 90/0.15 nf 16 (bit 8) | 23.3 down to 1.6 | leg switch resistance in the top array | `make lo_sweep_mismatch` (5 at ss_cold and ff_cold), until the carry bench replaces it |
| ring | XB0 to XB8, XDNP, XDNN, XDPP, XDPN | nfet 0.42/0.15 up to 4/0.15, pfet 0.84/0.15 up to 8/0.15 | 55.5 down to 5.3 | gate drivers of the leg switches | none needed, because they hold static rail-to-rail levels |
| prescaler | XT1, nine devices | nfet 0.84/0.15, pfet 1.26/0.15 | 24.3, 13.5 | trips of the first toggle stage, at the full LO | prescaler_range_low_mismatch and prescaler_range_high_mismatch (5 at ss_cold and ff_hot) |
| prescaler | XT2, XT3, XT4, nine devices each | nfet 0.42/0.15, pfet 0.84/0.15 | 55.5, 16.5 | trips of the later toggle stages | prescaler_range_low_mismatch and prescaler_range_high_mismatch (5 at ss_cold and ff_hot) |
| prescaler | XI1 to XI3, XO1, XO2 | nfet 0.42/0.15 and pfet 0.84/0.15, XO2 twice that | 55.5, 16.5 (XO2 24.3, 11.7) | inverters between stages, output buffer | none needed, because their inputs swing rail to rail (the same rows draw them) |
| ifamp | X2 to X4, XMP and XMN | nfet 2.5/0.3 | 5.3 | stage offset, which the split tail does not pass on | if_offset (30 at each of the five corners, extracted) |
| ifamp | X1 to X5, XTP and XTN | nfet 6.6/1, 3/1 and 8/1 | 1.4, 2.2, 1.3 | output offset (the difference of the tails times the load) and the last stage's limiting swing | if_offset (30 at each of the five corners), detector_step_mismatch (10 at each of the five corners) |
| envdet | XMA, XMB, XMR | nfet 4/0.15 | 6.9 | rest level of env against env_ref | detector_step_mismatch (10 at each of the five corners) |
| envdet | XMT, XMRT | nfet 4/1, 2/1 | 1.8, 2.8 | follower currents, and so the same | detector_step_mismatch (10 at each of the five corners) |
| slicer | XMA, XMB, XMT, XM3 to XM6 | pfet 80/0.35 nf 16, pfet 6/1, nfet 3/2 and 3.09/2 | 1.1, 2.4, 1.5 | trip and hysteresis | slicer_hysteresis_low, slicer_hysteresis_high and detector_step_mismatch (10 at each of the five corners) |
| slicer | XM7 to XM10 | nfet 3/2, pfet 2/0.5 | 1.5, 5.9 | output stage, referred to the input through the first stage's gain | the same rows |
| slicer | XM11 to XM14 | nfet 0.5/0.15, pfet 1/0.15, nfet 1/0.15, pfet 2/0.15 | 44.2, 15.1, 20.4, 10.7 | data buffer | none needed, because the output stage swings nearly rail to rail (envdet_step draws it) |
| bias | XMN1a to XMN1d, XMN2a to XMN2d, XMP1a to XMP1d, XMP2a to XMP2d | nfet 2/1, nfet 8/1 nf 4, pfet 4/1 | 2.8, 1.3, 2.9 | nb_if, and so every IF stage's current and the last stage's limiting swing | if_offset, detector_step_mismatch, mix_start_mismatch |
| bias | XMNS, XMPS | nfet 2/1, pfet 4/1 | 2.8, 2.9 | the slicer's tail current, and so its trip | detector_step_mismatch, slicer_hysteresis_low and slicer_hysteresis_high |
| bias | XMNM | nfet 2/1 | 2.8 | bench-current unit of the mixer and of vg_ref | vg_ref_mismatch_ss_cold and vg_ref_mismatch_ff_hot (10 at each), mix_start_mismatch |
| bias | XMNGa to XMNGd, XMPV, XMPG | nfet 2.2/1 in series, pfet 3/3 | 2.6 each (about 1.3 for the stack), 2.0 | vg_ref | vg_ref_mismatch_ss_cold and vg_ref_mismatch_ff_hot (10 at each) |
| bias | XMSU, XMSD, XMST | pfet 1.5/3, nfet 2/1, nfet 1/0.5 | 2.8, 2.8, 7.2 | start-up trip, where the current of XMSD passes the 1.3 uA of XMSU | none needed, because XMSD trips at an eighth of its final 10 uA and the gate of XMST swings rail to rail |

The ring's LO buffers taper over four stages a tap (failure note on the LO buffers), and the lo_swing rows draw them with the ring's stages and cross-coupled pairs at ss_cold and ff_cold. The leg switches are drawn only by the sweep target. The mixer's start-up aid is drawn by mix_start_mismatch at ss_hot and ss_cold, but its reference comes closest to the current of XMv at ff_cold, which only the run by hand of section 4 covers. Every other device that matters is drawn by a row.

The prescaler's toggle stages hold with margin in their own bench (prescaler with its kit-inverter drive, `signoff sim` with `--at fin_ghz` and 5 fixed-seed samples, schematic). At ss_cold, where the ring tops at 2.49 GHz, every sample divided by 16 at 2.8 and 3.2 GHz, and two of five stopped at 3.6 GHz. At ff_hot, where the ring tops at 4.61 GHz, every sample divided by 16 at 5.2, 5.8 and 6.4 GHz. Apart from the vg_ref branch (see the failure note on vg_ref spread under mismatch), no device of the bias block or of the prescaler needed a larger size.
