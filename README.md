# limenrx

limenrx is a 2.44 GHz on-off-keyed command receiver for body-worn sensor chips on SKY130. It decodes 2 Mb/s OOK from a -50 dBm carrier with about 1.8 mA from a 1.62 to 1.98 V supply over 0 to 70 C. It is an uncertain-IF receiver. A free-running ring oscillator is set about 25 MHz below the carrier by a digital search against a 16 MHz reference, and a wide 5 to 50 MHz IF amplifier passes whatever IF results. Each of the five IF stages splits its tail current source into two halves joined by a MIM capacitor. That puts a zero at DC in every stage, so stage offsets are not amplified down the chain and no die needs trim.

Every analog block is a hand-written ngspice subcircuit on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The search logic is synthesisable SystemVerilog and goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the receiver takes its parameters from block simulations at each corner, and its LO part stands in for the ring during the search.

## 1 Block diagram

The signal path and the LO path are shown below.

```
 rf_in 50 ohm ─ L match, loaded Q 15 (board) ─► mixer ─if_p/if_n─► ifamp ─► envdet ─env/env_ref─► slicer ─► data
                                                  ▲ lo_p/lo_n       5 stages, split tails
                                                  │
 code[8:0] ──────────────────────────────────► ring ─► prescaler ÷16 ─► lo_div ─► lo_cal (logic, clk_ref 16 MHz)
 ibias 10 uA (bench) ─► bias (constant-gm) ─► every analog block                   └─► code[8:0], cal_done, cal_fail
```

The blocks, their files and their supply current at the typical corner are listed below.

| Block     | File                      | Circuit                                                                 |
|-----------|---------------------------|-------------------------------------------------------------------------|
| mixer     | `circuits/mixer.spice`     | MIM DC block, complementary RF gain stage above node g, single-balanced mixer below it, low-offset servo holding node g with power-up and settling phases |
| ring      | `circuits/ring.spice`      | three-stage pseudo-differential ring, top and bottom res_high_po arrays on one 9-bit code, LO buffers |
| prescaler | `circuits/prescaler.spice` | four TSPC divide-by-2 stages and a buffer                              |
| ifamp     | `circuits/ifamp.spice`, `layout/ifamp.py` | MIM input coupling, five resistively loaded NMOS pairs with split tails, drawn with common-centroid pairs |
| envdet    | `circuits/envdet.spice`    | source-coupled full-wave detector and its replica                      |
| slicer    | `circuits/slicer.spice`    | PMOS-input continuous-time comparator with hysteresis                  |
| bias      | `circuits/bias.spice`      | constant-gm reference of four units a branch on res_high_po, mirrors, vg_ref, vcm, vb_det |
| rx        | `circuits/rx.spice`        | receiver top for the chain testbench (not a listed cell)               |
| lo_cal    | `rtl/lo_cal.sv`            | LO count against clk_ref and successive-approximation code search      |
| lo_model  | `model/lo_model.sv`        | ring and prescaler as a table of f(code), for the search               |
| rx_model  | `model/rx_model.sv` and one module a block | real-number receiver model, its parameters fitted at each corner by the model bench (`doc/model.md`) |

## 2 Results

The table below comes from `build/signoff/limenrx/spec/values.csv` and `table.md` of the whole `signoff run signoff/limenrx.toml` in the CI run of commit e3f9e73, `.ci/run` in a clean clone on 8 cores (section 2.1), with the bench that made each figure added. The IF amplifier's rows (if_gain, if_offset, if_noise, if_gain_floor, if_gain_ceiling) and every bench that instantiates it, the chain included, simulate its extracted netlist (Magic's extraction of `layout/ifamp.py`, capacitance only, with parallel fingers merged by `make extracted`). signoff's table calls those figures schematic, because their benches also hold schematic blocks (bias, detector). Every other analog figure comes from the schematic netlists, with junction areas and estimated wire loads. Worst is the worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and their samples, and Where names the corner that gave it. With the noisy rows measured the run ends in SIGNOFF OPEN, because the rows that are not met stand in `signoff/pending`. `signoff run signoff/ifamp.toml`, the IF amplifier alone as a drawn block, ends in SIGNOFF PASS with zero DRC errors in KLayout and Magic, an LVS match, and its planted layout fault caught.

| Row | Limit | Worst | Unit | Where | Bench | Status |
|---|---|---|---|---|---|---|
| chain_decode_typ | at most 0 | 0 | bits | tt prf_dbm=-50 | chain | met on the schematic |
| chain_decode | at most 0 | 0 | bits | tt prf_dbm=-50 | chain | met on the schematic |
| supply_current | at most 2 | 1.7831 | mA | tt prf_dbm=-50 | chain | met on the schematic |
| lo_window | at most 10 | 4.485 | MHz | ff_hot | lo_sweep | met on the schematic |
| lo_step | at most 20 | 16.13 | MHz | ff_cold | lo_sweep | met on the schematic |
| prescaler_divide | at least 15.9, at most 16.1 | 16 |  | tt fin_ghz=2.2 | prescaler | met on the schematic |
| if_gain | at least 40 | 42.011 | dB | ss_cold | ifamp_ac | met on the schematic |
| if_offset | at most 40 | 16.227 | mV | ff_hot sample 16 | ifamp_offset | met on the schematic |
| if_noise | at most 150 | 90.046 | uV | ss_hot | ifamp_noise | met on the schematic |
| rf_noise_figure | at most 10 | 4.5957 | dB | ff_hot | rf_noise | met on the schematic |
| rf_stability | at least 45 | 108.71 | deg | ss_cold | rf_stb | met on the schematic |
| g_loop_stability | at least 45 | 76.312 | deg | ss_cold | g_loop | met on the schematic |
| startup | at most 1000 | 506.1 | ns | ss_hot | startup | met on the schematic |
| model_gain | at most 1 | 0.024 | dB | ff_hot | model | met on the schematic |
| logic_failures | at most 0 | 0 |  | tt | logic | met |
| logic_reset | at most 0 | 0 |  | tt | logic | met |
| flow_setup_slack | at least 0 | 2.241 | ns | tt | flow | met |
| flow_hold_slack | at least 0 | 0.2188 | ns | tt | flow | met |
| flow_drc | at most 0 | 0 |  | tt | flow | met |
| sensitivity_estimate | at most -70 | -65.5 | dBm | ff_hot | sens | missed on the schematic (stretch) |
| chain_decode_55 | at most 0 | 0 | bits | tt prf_dbm=-55 | chain | met on the schematic (stretch) |
| noisy_zeros | at most 0 | 0 | bits | tt | chain_noisy | met on the schematic |
| if_output_noise | at most 40 | 22.48 | mV | tt | chain_noisy | met on the schematic |
| first_bit_margin | at least 100 | 500 | ns | tt prf_dbm=-50 | chain | met on the schematic |
| chain_lo_div | at most 2 | 0.87 | MHz | ff_hot prf_dbm=-50 | chain | met on the schematic |
| lo_leak | at most 20 | 4.307 | mV | ff_hot | lo_leak | met on the schematic |
| prescaler_range_low | at least 15.9, at most 16.1 | 16 |  | tt | prescaler_range | met on the schematic |
| prescaler_range_high | at least 15.9, at most 16.1 | 16 |  | ff_hot | prescaler_range | met on the schematic |
| gain_nmos_on | at least 100 | 139.38 | uA | ff_cold | rf_noise | met on the schematic |
| g_at_ref | at most 50 | 2.0651 | mV | ss_hot | rf_noise | met on the schematic |
| g_burst | at most 50 | 18.197 | mV | ss_cold | mixer_conv | met on the schematic |
| startup_margin | at most 800 | 506.1 | ns | ss_hot | startup | met on the schematic |
| mix_start_margin | at most 800 | 510.72 | ns | ss_hot | mix_start | met on the schematic |
| mix_start_mismatch | at most 800 | 570.8 | ns | ss_hot sample 2 | mix_start | met on the schematic |
| g_late | at most 20 | 13.206 | mV | ff_hot | mix_start | met on the schematic |
| g_loop_phases | at least 45 | 54.673 | deg | ss_cold phase=0 | g_loop_fast | met on the schematic |
| g_loop_gain | at least 10 | 477.93 |  | ff_hot | g_loop | met on the schematic |
| g_loop_phases_gain | at least 10 | 529.8 |  | ff_hot phase=5 | g_loop_fast | met on the schematic |
| rf_loop_gain | at least 5 | 15.915 |  | ff_hot | rf_stb | met on the schematic |
| input_cap | at most 80 | 34.102 | fF | ss_hot | rf_input | met on the schematic |
| input_match | at most -10 | -11.725 | dB | ss_cold | rf_input | met on the schematic |
| detector_step | at least 2 | 2.4956 |  | ss_hot | envdet_step | met on the schematic |
| slicer_tail | at least 0.15 | 0.22275 | V | ss_cold | envdet_step | met on the schematic |
| detector_step_mismatch | at least 2 | 2.36 |  | ss_hot sample 3 | envdet_step | met on the schematic |
| slicer_hysteresis_low | at least 10 | 14.046 | mV | ff_cold sample 4 | envdet_step | met on the schematic |
| slicer_hysteresis_high | at most 40 | 28.364 | mV | ss_cold sample 6 | envdet_step | met on the schematic |
| if_gain_floor | at least 40 | 43.479 | dB | ss_cold | ifamp_ac | met on the schematic |
| if_gain_ceiling | at most 47 | 46.878 | dB | ff_hot | ifamp_ac | met on the schematic |
| model_hp_pole | at most 1.25 | 0.9804 | MHz | ff_cold | model | met on the schematic |
| search_top_2412 | at most 0 | 0 |  | tt | logic | met |
| search_start_2418 | at most 0 | 0 |  | tt | logic | met |
| search_top_2400 | at most 0 | 0 |  | tt | logic | met |
| search_table_tt | at most 0 | 0 |  | tt | logic | met |
| search_table_ss_cold | at most 0 | 0 |  | tt | logic | met |
| search_table_ss_hot | at most 0 | 0 |  | tt | logic | met |
| search_table_ff_cold | at most 0 | 0 |  | tt | logic | met |
| search_table_ff_hot | at most 0 | 0 |  | tt | logic | met |
| search_prescaler_skip | at most 0 | 0 |  | tt | logic | met |
| lo_high | at least 0.85 | 1.0324 |  | ff_hot | lo_swing | met on the schematic |
| lo_low | at least -0.15, at most 0.15 | -0.0355 |  | ss_cold | lo_swing | met on the schematic |
| lo_duty_low | at least 40 | 50.54 | % | ss_cold | lo_swing | met on the schematic |
| lo_duty_high | at most 60 | 52.53 | % | ff_hot | lo_swing | met on the schematic |
| lo_high_mismatch | at least 0.85 | 1.0328 |  | ff_cold sample 8 | lo_swing | met on the schematic |
| lo_low_mismatch | at least -0.15, at most 0.15 | -0.0361 |  | ss_cold sample 3 | lo_swing | met on the schematic |
| lo_duty_low_mismatch | at least 40 | 44.874 | % | ss_cold sample 10 | lo_swing | met on the schematic |
| lo_duty_high_mismatch | at most 60 | 55.252 | % | ss_cold sample 4 | lo_swing | met on the schematic |
| vg_ref_mismatch_ss_cold | at least 0.3492, at most 0.4268 | 0.41593 | V | ss_cold sample 7 | bias_op | met on the schematic |
| vg_ref_mismatch_ff_hot | at least 0.2805, at most 0.3428 | 0.33174 | V | ff_hot sample 7 | bias_op | met on the schematic |
| prescaler_range_low_mismatch | at least 15.9, at most 16.1 | 16 |  | ss_cold sample 1 | prescaler_range | met on the schematic |
| prescaler_range_high_mismatch | at least 15.9, at most 16.1 | 16 |  | ff_hot sample 1 | prescaler_range | met on the schematic |

The sensitivity is an estimate and is labelled so. It combines the gain stage's .noise figure, the front end's gain from a short transient and the IF amplifier's .noise, adds 3 dB for the image, and assumes a 12 dB detection SNR over the IF noise bandwidth. The mixer core's own noise is left out, because ngspice has no periodic noise analysis. model_gain and model_hp_pole come from the model bench, which fits the model at each corner and compares a 25 MHz tone through the model with one through the extracted IF amplifier. The flow rows come from one run of the kit's stock OpenROAD flow on lo_cal, timed at the slow and fast Liberty corners with a 5% derate, and print under tt because no process corner of the analog blocks applies. The run also caught every planted fault (four in this configuration, the layout fault in the IF amplifier's), and its goals are open on the two lo_drift supply goals, whose bench is run by hand (see the note on the LO path).

The chain bench at each corner gave the figures below in the CI run of commit 1e5ec77. The data delay is the largest delay of a data edge after the source edge that caused it. The recovery is the time after which data stays low from the LO's start until the first '1', and the first bit's margin is how long before the first bit's hold window that was. The ring starts with both phases high in the operating point, so both mixer switches conduct, data stays low from the start, and the pattern starts at 300 ns. The bench time includes the search.

| Corner | Searched code | f_LO (MHz) | Bit errors | Supply (mA) | Data delay (ns) | Recovery (ns) | First bit margin (ns) | Bench time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 121 | 2416.99 | 0 | 1.7831 | 104.0 | 0.0 | 500.0 | 1541 |
| ss_cold | 479 | 2415.48 | 0 | 1.6146 | 135.4 | 0.0 | 500.0 | 1436 |
| ss_hot | 420 | 2415.63 | 0 | 1.7220 | 112.2 | 0.0 | 500.0 | 1415 |
| ff_cold | 25 | 2410.54 | 0 | 1.8674 | 81.3 | 0.0 | 500.0 | 1790 |
| ff_hot | 24 | 2419.97 | 0 | 2.0295 | 76.0 | 0.0 | 500.0 | 1573 |
| tt -55 | 121 | 2416.99 | 0 | 1.7808 | 76.1 | 0.0 | 500.0 | 1277 |

The runs at the crossed corners and under mismatch, with the misses that stand in `signoff/pending`, are in the note "limenrx corners, crossings and mismatch".

### 2.1 CI time

The CI run of commit e3f9e73 (`.ci/run` in a clean clone, with the machine to itself but for a 30 s run of the unit tests near its start) passed in 22.3 minutes, within the 45 minutes that a run may take on 8 cores: all 68 spec items met, the four faults caught, the two lo_drift goals open (SIGNOFF OPEN), and SIGNOFF PASS for the IF amplifier. Its simulations ran about 2.9 times faster than those of the earlier runs below, on the same benches, and gave the same figures but the two that follow the noise figure's 290 K reference (rf_noise_figure and sensitivity_estimate). The chain at tt took 49 s of search and 473 s of receiver transient in CPU time, against 125 s and 1385 s in the run of commit 1e5ec77, and the six chain runs 480 to 599 s each. The earlier runs took longer than 45 minutes. The run of commit 7616014 (`.ci/run` in a clean clone) passed with the same verdicts in 73.9 minutes, with two hand reruns of chain samples sharing the machine for its first 40 minutes. The two runs before it, each `.ci/run` in a clean clone, took 76.4 minutes (commit 6f2816b, with the machine to itself) and 58.7 minutes (commit 1e5ec77, with the machine to itself until its fault reruns, which shared it with 13 other simulations) of wall time, and the chains set that time. Both ended in SIGNOFF FAIL for the receiver on the noisy chain alone (failure note on the noisy chain's breakpoints), with every other spec item met, the four faults caught and the two lo_drift goals open, and SIGNOFF PASS for the IF amplifier. The commit after them, 7616014, keeps the noisy chain's search quiet again. Its noisy chain, run alone in a clean clone, decoded its '0' bits with no error, with 22.48 mV of IF noise and lo_div 5.34 MHz above the search's count.

The run is two chain runs long. signoff starts the runs in the order of the rows, with the locked rows first. The five -50 dBm chain runs start first, and in the run of commit 1e5ec77 took 23.6 to 29.8 minutes, search included. The -55 dBm chain, the last locked row, and the noisy chain, the project's first row, started 29.3 minutes into the receiver's run, when the runs of the rows before them had started, and the -55 dBm chain took 21.3 minutes. The faults' reruns follow the rows (237 s in the run of commit 6f2816b). A chain run is a search of about 9 code runs (123 to 135 s of CPU time) and a receiver transient of 3.32 us at a 20 ps step (1126 to 1625 s), about 166000 time points at four to five Newton iterations each over 302 transistors, with device evaluation taking three quarters of the time (ngspice's rusage over the first 60 ns at ss_cold). By the run's own order and times, the whole run would end within 45 minutes only with chain runs near 13 minutes (a list-scheduling estimate, not a run).

Two cuts were measured and not kept. ngspice's device bypass cut the chain deck's CPU by 19% and lo_sweep's by 18%, but let the operating point stop on a false state in two of six chain samples (failure note on the simulator's bypass). With bypass on, a 25 ps step cap cut the chain deck by a further 12% over its first 60 ns, but it moves the simulated ring further from a vanishing step, by the square law of the failure note on the listening step, so the step stays at 20 ps. The four-stage LO buffers cost 15% of the chain deck's CPU against the buffers before them (26.9 s against 23.4 s over the first 60 ns at ss_cold, side by side on the machine, both with bypass on). The machine's speed moves between runs by more than that: the run of commit f906e97 took 42.2 minutes with chain runs of 939 to 1102 s.

The CPU time of each bench in the run of commit 1e5ec77 is listed below, from the run folders' times with eight runs sharing the 8 cores, with the whole bench over its corners, samples and parameters. The faults' reruns are not in it. The noisy chain's line is the CPU time of its run alone on commit 7616014 (search 158 s, receiver transient 1567 s, with 13 simulations on the 8 cores), because in the run of commit 1e5ec77 it stopped in its search. The benches that this commit's rows added take 12.6 CPU-minutes for lo_swing (25 runs of about 30 s), 15.3 for prescaler_range (15 runs, 10 of them mismatch samples) and 0.1 for bias_op (20 runs).

| Bench | One run at tt (s) | Runs | All runs (CPU-min) |
|---|---|---|---|
| chain | 1542 | 6 | 150.6 |
| lo_sweep | 851 | 5 | 67.2 |
| chain_noisy | 1725 | 1 | 28.8 |
| startup | 294 | 5 | 25.5 |
| mixer_conv | 243 | 5 | 20.3 |
| lo_leak | 247 | 5 | 19.4 |
| prescaler_range | 65 | 15 | 15.3 |
| lo_swing | 31 | 25 | 12.6 |
| prescaler |  | 30 | 8.9 |
| flow | 443 | 1 | 7.4 |
| sens | 50 | 5 | 4.6 |
| model | 49 | 5 | 4.4 |
| envdet_step | 4 | 55 | 4.0 |
| mix_start | 6 | 25 | 2.7 |
| ifamp_offset |  | 150 | 1.7 |
| g_loop_fast |  | 30 | 0.6 |
| logic | 14 | 1 | 0.2 |
| rf_noise | 2 | 5 | 0.1 |
| bias_op |  | 20 | 0.1 |
| rf_input | 1 | 5 | 0.1 |
| rf_stb | 1 | 5 | 0.1 |
| g_loop | 1 | 5 | 0.1 |
| ifamp_ac | 1 | 5 | 0.1 |
| ifamp_noise | 1 | 5 | 0.1 |
| all | | 419 | 375 |

## 3 Commands

The main job and the tests run from a clean clone with these two commands.

```
make chain    # LO search and whole receiver at tt, -50 and -55 dBm: about 10 minutes on 8 cores, 25 in earlier runs
make check    # unit tests, signoff run on every configuration and the pending list, as CI: about 22 minutes on 8 cores, 60 to 75 in earlier runs
```

`make chain` runs its two input levels side by side, one core each, and each run is 1 to 2 minutes of search and 8 to 23 minutes of receiver transient, by the machine's speed (the chain at tt in the CI run of commit 1e5ec77: 125 s and 1385 s of CPU time at -50 dBm, 124 s and 1126 s at -55 dBm; in the faster CI run of commit e3f9e73, 49 s and 473 s, and 51 s and 462 s). It leaves a run folder for each level in `build/signoff/limenrx.sim.chain/spec/chain/` (`tt_prf_dbm_-50` and `tt_prf_dbm_-55`, with the search's code runs in `code_0`, `code_1` and so on and the receiver's transient in `chain/`), prints each run's figures with the pattern sent and the bits decoded, and writes them into `build/signoff/limenrx.sim.chain/spec/table.md`. `make check` is what CI runs, and writes each configuration's results into `build/signoff/NAME/spec/table.md` and `values.csv`. Its time is that of section 2.1. Both commands draw and extract the IF amplifier first when `build/extracted/ifamp_fingers.spice` is missing or older than its sources.

A fresh machine needs the kit under `PDK_ROOT`, ngspice, Icarus Verilog, Yosys, Verilator (for the model records), OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for the datasheet's curves), and the `signoff` command. The commands below run the main job, the tests and the records that are too long for CI.

| Command         | What it runs                                                                                     |
|-----------------|--------------------------------------------------------------------------------------------------|
| `make chain`    | the LO search on the receiver itself, then the whole receiver on transistors decoding 0 1011 0 from -50 and -55 dBm at the typical corner |
| `make check`    | the unit tests, `signoff run` on every configuration in `signoff/`, and the pending list (the same as CI) |
| `make layout`   | draws the IF amplifier into `build/gds/ifamp.gds`, every time                                   |
| `make extracted` | draws and extracts that layout with `signoff extract`, every time, and merges its parallel fingers into `build/extracted/ifamp_fingers.spice`, which the receiver simulates |
| `make lo_sweep_mismatch` | lo_sweep with 5 fixed-seed mismatch samples at ss_cold and ff_cold, too long for CI |
| `make lo_drift_temperature CORNER=tt CODE=114 TEMPS=17,37` | lo_drift holding CODE while signoff sets each of TEMPS at CORNER |
| `make chain_mismatch` | the chain at ss_cold and ff_cold, each nominal and with 5 fixed-seed mismatch samples, too long for CI, recorded in the note "limenrx corners, crossings and mismatch" |
| `make crossings` | each block's short benches at the ten crossed corners of `benches/crossings.toml`, recorded in the same note |
| `make chain_strong` | the chain at tt from -20 dBm, the strongest input of the datasheet |
| `make lo_tables` | lo_sweep at the five corners, written into `model/lo_tables/` for the logic bench |
| `make flow_picture` | the flow bench at tt, then `doc/lo_cal_layout.png` from its routed GDS |
| `make plots_sim`, `make plots` | the runs behind the datasheet's curves, then the PNGs in `doc/` |
| `make datasheet RUN=build/signoff/limenrx LABEL="..."` | the datasheet's electrical table from a whole sign-off run |
| `make calibration`, `make ber`, `make selectivity`, `make record_simulators` | the model records of `doc/records.md`: the search over each corner's table, the bit error rate, the selectivity and the Icarus and Verilator agreement |
| `make chain_blocker` | the chain at tt with a second carrier 12.8 MHz above the LO during the '0' bits |

One bench at one corner runs with `make BENCH CORNER=ss_cold`, for example `make lo_sweep CORNER=ff_cold`. Every bench target but logic and flow builds the extracted IF amplifier first when it is missing or stale.

`make flow` takes lo_cal through the kit's stock OpenROAD flow on sky130hd, timed at the slow and fast Liberty corners, up to the routed GDS, and leaves out the flow's `make lvs`, which fails as installed.

## 4 Sign-off

`signoff` is the project's sign-off tool and is needed to run the benches. It supplies the corner's models, temperature, supply and seed, runs every bench at the typical, slow and fast corners, and holds each figure to the limits in `signoff/limenrx.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`, which CI prints with the reason and the best figure of each open row.

## 5 Layout of the repository

The folders are listed below.

| Folder           | Contents                                                               |
|------------------|------------------------------------------------------------------------|
| `circuits/`      | one subcircuit a block                                                 |
| `benches/`       | ngspice decks and the command benches' scripts                         |
| `rtl/`, `model/` | search logic and the real-number model                                 |
| `flow/`          | OpenROAD flow configuration and constraints of the search logic        |
| `layout/`        | the IF amplifier's layout script and the script for the layout pictures |
| `scripts/`       | measurement code and the netlist and table scripts                     |
| `tests/`         | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`       | configuration, locked limits and corners, pending list                 |
| `doc/`           | design review table, block notes, design failures                      |

## 6 Block status

The receiver's datasheet is [doc/datasheet.md](doc/datasheet.md). The state of each block's views is listed below. A run named "CI run" is the last whole `signoff run signoff/limenrx.toml` of section 2, and the benches after it are those that hold the block.

| Block | Schematic | Schematic simulation | Layout | DRC | LVS | Extracted simulation | Model |
|---|---|---|---|---|---|---|---|
| mixer | `circuits/mixer.spice` | CI run: rf_input, rf_noise, rf_stb, g_loop, g_loop_fast, mixer_conv, mix_start, startup, lo_leak, sens, chain | not drawn | not drawn | not drawn | not drawn | `model/mixer_model.sv`, conversion gain and noise fitted by the CI run's model bench |
| ring | `circuits/ring.spice` | CI run: lo_sweep, lo_leak, prescaler_range, startup, chain; lo_drift by `signoff sim`, in section 5.3 of the note "limenrx LO path" | not drawn | not drawn | not drawn | not drawn | LO part of `model/lo_model.sv`, a table of f(code), used by the CI run's logic and the chain's search |
| prescaler | `circuits/prescaler.spice` | CI run: prescaler, prescaler_range, lo_sweep, lo_leak, startup, chain | not drawn | not drawn | not drawn | not drawn | in the LO part of `model/lo_model.sv` as a divide by 16 |
| ifamp | `circuits/ifamp.spice` | `signoff sim --schematic` of ifamp_ac, ifamp_noise and ifamp_offset, in section 5 of the note "IF amplifier layout" | `layout/ifamp.py` | CI run of `signoff/ifamp.toml`: no violation in KLayout or Magic | same run: 44 devices and 8 ports match | CI run: ifamp_ac, ifamp_noise, ifamp_offset, envdet_step, the mixer benches as its load, lo_leak, startup, sens, chain, chain_noisy; ifamp_gain25 in the CI run of `signoff/ifamp.toml` | `model/ifamp_model.sv`, five stages fitted to the extracted amplifier's .ac and .noise by the CI run's model bench, model_gain |
| envdet | `circuits/envdet.spice` | CI run: envdet_step, and as the load in the IF amplifier's and the mixer's benches, lo_leak, startup, sens, chain | not drawn | not drawn | not drawn | not drawn | `model/envdet_model.sv`, gain, rest level and pole fitted by the CI run's model bench |
| slicer | `circuits/slicer.spice` | CI run: envdet_step, startup, chain; slicer_op and slicer_delay by `make crossings` | not drawn | not drawn | not drawn | not drawn | `model/slicer_model.sv`, trip and hysteresis fitted by the CI run's model bench |
| bias | `circuits/bias.spice` | CI run: every analog bench but lo_sweep, prescaler and prescaler_range; bias_op and bias_startup by `make crossings` | not drawn | not drawn | not drawn | not drawn | not modelled, its currents are in the fitted blocks |
| lo_cal | `rtl/lo_cal.sv` (RTL) | CI run: logic in Icarus against the model's LO part, with each corner's f(code) table, and Yosys synthesis in `make build` | routed by the flow bench (`flow/`, OpenROAD on sky130hd) | flow bench: 0 routing violations | not run, the flow's LVS fails as installed | slack at the slow and fast corners with a 5% derate (flow bench) | the RTL is its own model |
