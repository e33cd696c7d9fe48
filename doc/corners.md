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

The mixer's figures below come from `make crossings` on the schematic. The phase margin is the least over the servo's final loop and its six start-up configurations (g_loop, g_loop_fast, at least 45 degrees), and the self-bias loop's is from rf_stb. The start-up column is the time from the supply at 90% until the bias, the LO and node g have settled (startup, at most 800 ns for the project's margin row), and it was run before the transconductor replica was widened (see the failure note on the mixer replica), which moved the stack current by up to 25% at the crossings.

| Crossing     | NF (dB) | S11 (dB) | Gain NMOS (uA) | g from vg_ref (mV) | Servo margin (deg) | RF loop margin (deg) | Start-up (ns) | Holds |
|--------------|---------|----------|----------------|--------------------|--------------------|----------------------|---------------|-------|
| x_ss_cold_hv | 3.84    | -11.6    | 155            | 1.6                | 45.5               | 100                  | 97            | yes   |
| x_ff_hot_lv  | 4.20    | -13.6    | 164            | 2.1                | 65.5               | 130                  | 227           | yes   |
| x_tt_rc_high | 3.83    | -12.3    | 167            | 1.9                | 54.5               | 109                  | 311           | yes   |
| x_tt_rc_low  | 4.19    | -12.5    | 151            | 1.8                | 55.0               | 122                  | 92            | yes   |
| x_ss_rc_low  | 4.24    | -12.2    | 132            | 1.7                | 49.2               | 121                  | 346           | yes   |
| x_ff_rc_high | 3.79    | -13.3    | 199            | 2.1                | 60.8               | 113                  | 55            | yes   |
| x_sf_cold_lv | 3.93    | -12.4    | 156            | 1.5                | 56.1               | 119                  | 342           | yes   |
| x_sf_hot_hv  | 3.89    | -12.3    | 200            | 1.7                | 54.3               | 115                  | 500           | yes   |
| x_fs_cold_lv | 4.08    | -12.9    | 127            | 2.1                | 56.4               | 116                  | 549           | yes   |
| x_fs_hot_hv  | 4.01    | -12.7    | 168            | 2.2                | 56.4               | 111                  | 390           | yes   |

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
| Chain bit errors (make chain_mismatch)  | chain, extracted IF amplifier         | 3 at ss_cold               | 3 bits in 2 of 3 samples   | 0             | no    |

The IF, detector and slicer figures come from runs on the extracted IF amplifier with the other blocks as schematics. The mixer figures come from the schematic after the servo change recorded in the design review table (S2 and S5). The misses are listed in `signoff/pending` with their figures. The LO step misses at the carries into bits 5 and 6, where a bit 5 leg of 0.35 um res_high_po must match the sum of the five legs below it. The ff_cold rows by hand (mix_start, rf_noise and g_loop with 10 samples each, `signoff sim ... --corner ff_cold --samples 10`) were run again with the eight-finger transconductor replica and now hold. Before it, the gain NMOS current fell to 70 uA and node g took 1.9 us in 2 of 10 samples.

The chain under mismatch (`make chain_mismatch`, run again with the eight-finger replica and the pattern from 900 ns) still decodes no '1' in samples 1 and 3 at ss_cold (bit error mask 22, the three '1' bits), while sample 2 and the nominal run decode every bit. Every sample draws 1.221 to 1.226 mA against 1.309 mA nominal, and the search keeps codes 441 to 460 (2414.5 to 2415.4 MHz). Short benches with three samples at ss_cold hold (gain NMOS current 130 to 157 uA and node g within 6.4 mV of vg_ref in rf_noise, servo loop gain 795 or more in g_loop, IF gain 40.2 dB or more in ifamp_ac, detector step 2.38 times the trip or more in envdet_step), so the cause lies in the chain's own run. The draws of a sample differ between benches, because each bench holds other devices.

Five runs narrowed the cause, each on the sample's own chain deck (IF amplifier extracted, other blocks schematic). First, the ring in the receiver deck of samples 1 and 3 runs at 2414.61 and 2415.35 MHz (60 ns of each sample's chain deck at a 10 ps step, read at lo_div), within 0.1 MHz of what their searches measured, so the searched code is right. Second, 1.9 us of the chain of sample 1 and of the nominal run at ss_cold, with the earlier start (ring phases held at 0 and vdd) and the mixer and IF nodes saved, show node g 250 mV above vg_ref from about 500 ns on in sample 1, against 20 to 40 mV in the nominal run, while the servo's held output (yhold) stays within 20 mV of its operating point. In that run the IF swing into the amplifier during a '1' is 7.4 mV peak to peak against 13.1 mV, the limited output 360 mV against 860 mV, and the detector's step 36 to 40 mV against 120 mV, which the slicer does not take as a '1'. Third, the chain with its new start (both ring phases high in the operating point, pattern from 300 ns) again decodes no '1' in samples 1 and 3 (recovery 363 and 399 ns) and every bit in sample 2 and the nominal run.

Two more runs of samples 1 and 3, with the new start and the pattern moved to 1.8 us (4.8 us of transient each, one ngspice run of each sample's chain deck), tested whether node g was the cause. With the servo's phases over in the operating point, as in the chain, node g rose to 268 and 224 mV above vg_ref by 1 us and was back within 41 mV by 4.8 us. With prime and timer held at 0 V in the operating point, so that the servo ran its power-up and settling phases while the LO started, as it does in use, node g stayed within 15 mV of vg_ref from 500 ns on. Both samples still decoded no '1' in both runs, and drew 1.22 mA. So node g's excursion is not the cause. In the second of these runs of sample 1, with the IF nodes saved, the IF swing into the amplifier during a '1' is 6.8 mV peak to peak, the amplifier's output 358 mV peak to peak and the detector's step 30 mV, against 13.1 mV, 860 mV and 120 mV in the nominal run with the earlier start, so both the front end's gain and the IF amplifier's output swing are lower under this sample's draws. Which devices set that has not been found yet. The miss stays in `signoff/pending`.
