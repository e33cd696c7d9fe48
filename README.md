# limenrx

limenrx is a 2.44 GHz on-off-keyed command receiver for body-worn sensor chips on SKY130. It decodes 2 Mb/s OOK from a -50 dBm carrier with about 1.4 mA from a 1.62 to 1.98 V supply over 0 to 70 C. It is an uncertain-IF receiver. A free-running ring oscillator is set about 25 MHz below the carrier by a digital search against a 16 MHz reference, and a wide 5 to 50 MHz IF amplifier passes whatever IF results. Each of the five IF stages splits its tail current source into two halves joined by a MIM capacitor. That puts a zero at DC in every stage, so stage offsets are not amplified down the chain and no die needs trim.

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

The table below comes from `build/signoff/limenrx/spec/values.csv` and `table.md` of the last whole `signoff run signoff/limenrx.toml`, run by `.ci/run` in a clean clone on 8 cores with the machine to itself, with the bench that made each figure added. The IF amplifier's rows (if_gain, if_offset, if_noise, if_gain_floor, if_gain_ceiling) and every bench that instantiates it, the chain included, simulate its extracted netlist (capacitance only, from `layout/ifamp.py`). signoff's table calls those figures schematic, because their benches also hold schematic blocks (bias, detector). Every other analog figure comes from the schematic netlists, with junction areas and estimated wire loads. Worst is the worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) and their samples, and Where names the corner that gave it. The run ends in SIGNOFF OPEN, because the rows that are not measured or not met stand in `signoff/pending`. `signoff run signoff/ifamp.toml`, the IF amplifier alone as a drawn block, ends in SIGNOFF PASS with zero DRC errors in KLayout and Magic, an LVS match, and its planted layout fault caught.

| Row | Limit | Worst | Unit | Where | Bench | Status |
|---|---|---|---|---|---|---|
| chain_decode_typ | at most 0 | 0 | bits | tt prf_dbm=-50 | chain | met on the schematic |
| chain_decode | at most 0 | 0 | bits | tt prf_dbm=-50 | chain | met on the schematic |
| supply_current | at most 2 | 1.4894 | mA | tt prf_dbm=-50 | chain | met on the schematic |
| lo_window | at most 10 | 5.608 | MHz | ff_hot | lo_sweep | met on the schematic |
| lo_step | at most 20 | 16.13 | MHz | ff_cold | lo_sweep | met on the schematic |
| prescaler_divide | at least 15.9, at most 16.1 | 16 |  | tt fin_ghz=2.2 | prescaler | met on the schematic |
| if_gain | at least 40 | 42.011 | dB | ss_cold | ifamp_ac | met on the schematic |
| if_offset | at most 40 | 12.05 | mV | ss_cold sample 16 | ifamp_offset | met on the schematic |
| if_noise | at most 150 | 90.046 | uV | ss_hot | ifamp_noise | met on the schematic |
| rf_noise_figure | at most 10 | 4.1414 | dB | ff_hot | rf_noise | met on the schematic |
| rf_stability | at least 45 | 107.64 | deg | ss_cold | rf_stb | met on the schematic |
| g_loop_stability | at least 45 | 75.518 | deg | ss_cold | g_loop | met on the schematic |
| startup | at most 1000 | 476.4 | ns | ss_hot | startup | met on the schematic |
| model_gain | at most 1 |  | dB |  | model | not measured |
| logic_failures | at most 0 | 0 |  | tt | logic | met |
| logic_reset | at most 0 | 0 |  | tt | logic | met |
| flow_setup_slack | at least 0 |  | ns |  | flow | not measured |
| flow_hold_slack | at least 0 |  | ns |  | flow | not measured |
| flow_drc | at most 0 |  |  |  | flow | not measured |
| sensitivity_estimate | at most -70 | -66.2 | dBm | ff_hot | sens | missed on the schematic (stretch) |
| chain_decode_55 | at most 0 | 0 | bits | tt prf_dbm=-55 | chain | met on the schematic (stretch) |
| noisy_zeros | at most 0 | 0 | bits | tt | chain_noisy | met on the schematic |
| if_output_noise | at most 40 | 19.89 | mV | tt | chain_noisy | met on the schematic |
| first_bit_margin | at least 100 | 369.3 | ns | ss_hot prf_dbm=-50 | chain | met on the schematic |
| lo_leak | at most 20 | 4.413 | mV | ff_hot | lo_leak | met on the schematic |
| prescaler_range_low | at least 15.9, at most 16.1 | 16 |  | tt | prescaler_range | met on the schematic |
| prescaler_range_high | at least 15.9, at most 16.1 | 16 |  | ff_hot | prescaler_range | met on the schematic |
| gain_nmos_on | at least 100 | 143.79 | uA | ss_cold | rf_noise | met on the schematic |
| g_at_ref | at most 50 | 2.0429 | mV | ss_hot | rf_noise | met on the schematic |
| g_burst | at most 50 | 18.297 | mV | ss_cold | mixer_conv | met on the schematic |
| startup_margin | at most 800 | 476.4 | ns | ss_hot | startup | met on the schematic |
| mix_start_margin | at most 800 | 488.51 | ns | ss_hot | mix_start | met on the schematic |
| mix_start_mismatch | at most 800 | 588.83 | ns | ss_hot sample 9 | mix_start | met on the schematic |
| g_late | at most 20 | 13.165 | mV | ff_hot | mix_start | met on the schematic |
| g_loop_phases | at least 45 | 50.831 | deg | ss_cold phase=0 | g_loop_fast | met on the schematic |
| g_loop_gain | at least 10 | 504.71 |  | ff_hot | g_loop | met on the schematic |
| g_loop_phases_gain | at least 10 | 559.78 |  | ff_hot phase=5 | g_loop_fast | met on the schematic |
| rf_loop_gain | at least 5 | 15.859 |  | ff_hot | rf_stb | met on the schematic |
| input_cap | at most 80 | 33.884 | fF | ss_hot | rf_input | met on the schematic |
| input_match | at most -10 | -11.95 | dB | ss_cold | rf_input | met on the schematic |
| detector_step | at least 2 | 2.4962 |  | ss_hot | envdet_step | met on the schematic |
| slicer_tail | at least 0.15 | 0.22268 | V | ss_cold | envdet_step | met on the schematic |
| detector_step_mismatch | at least 2 | 2.3062 |  | ss_hot sample 3 | envdet_step | met on the schematic |
| slicer_hysteresis_low | at least 10 | 17.128 | mV | ff_cold sample 2 | envdet_step | met on the schematic |
| slicer_hysteresis_high | at most 40 | 32.38 | mV | ss_cold sample 1 | envdet_step | met on the schematic |
| if_gain_floor | at least 40 | 43.479 | dB | ss_cold | ifamp_ac | met on the schematic |
| if_gain_ceiling | at most 47 | 46.878 | dB | ff_hot | ifamp_ac | met on the schematic |
| search_top_2412 | at most 0 | 0 |  | tt | logic | met |
| search_start_2418 | at most 0 | 0 |  | tt | logic | met |
| search_top_2400 | at most 0 | 0 |  | tt | logic | met |

The sensitivity is an estimate and is labelled so. It combines the gain stage's .noise figure, the front end's gain from a short transient and the IF amplifier's .noise, adds 3 dB for the image, and assumes a 12 dB detection SNR over the IF noise bandwidth. The mixer core's own noise is left out, because ngspice has no periodic noise analysis. The rows model_gain and flow_* are not measured yet, because the model's IF part and the OpenROAD flow are not built.

The chain bench at each corner gave the figures below in the same run. The data delay is the largest delay of a data edge after the source edge that caused it. The recovery is the time after which data stays low from the LO's start until the first '1', and the first bit's margin is how long before the first bit's hold window that was. The bench time includes the search.

| Corner | Searched code | f_LO (MHz) | Bit errors | Supply (mA) | Data delay (ns) | Recovery (ns) | First bit margin (ns) | Bench time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 114 | 2413.16 | 0 | 1.4894 | 99.7 | 643.4 | 556.6 | 1383 |
| ss_cold | 454 | 2415.32 | 0 | 1.3093 | 105.6 | 812.9 | 387.1 | 1289 |
| ss_hot | 397 | 2414.75 | 0 | 1.4067 | 107.8 | 830.7 | 369.3 | 1247 |
| ff_cold | 23 | 2421.67 | 0 | 1.5712 | 82.6 | 478.6 | 721.4 | 1457 |
| ff_hot | 21 | 2420.25 | 0 | 1.7192 | 75.2 | 487.1 | 712.9 | 1387 |
| tt -55 | 114 | 2413.16 | 0 | 1.4870 | 102.0 | 643.4 | 556.6 | 1255 |

The runs at the crossed corners and under mismatch, with the misses that stand in `signoff/pending`, are in the note "limenrx corners, crossings and mismatch".

### 2.1 CI time

The last whole CI run (`.ci/run` in a clean clone, 8 cores, the machine to itself) took 47.4 minutes of wall time, above the 45 minutes that a CI run must stay under. signoff starts the runs in the order of the rows, so the five corner runs of the chain start first, and the -55 dBm chain (the last locked row) and the noisy chain (the first project row) start only when those five end, about 23 minutes in. They take 21 and 24 minutes, so the run is two chain transients long. The benches add up to about 303 CPU-minutes, against about 350 before the lo_sweep, start-up, mixer_conv and sensitivity records were cut and 200 aimed at. The chain's transient keeps its 20 ps step, because a 40 ps step moved the -55 dBm result (see the failure note on the chain time step). The sensitivity estimate's front-end transient now reads its four IF periods from 100 ns in place of 200 ns, which moved the front-end gain at tt from 7.42 to 7.40 dB, left the estimate at -67.9 dBm and cut the bench from 203 s to 150 s (sens, one run each before and after, schematic mixer, extracted IF amplifier).

The CPU time of each bench at one corner (tt, one run each, from the run folders' times in the same run) is listed below, with the whole bench over its corners, samples and parameters.

| Bench | One run at tt (s) | Runs | All runs (CPU-min) |
|---|---|---|---|
| chain | 1383 | 6 | 133.7 |
| lo_sweep | 472 | 5 | 37.5 |
| mixer_conv | 303 | 5 | 25.4 |
| startup | 297 | 5 | 24.2 |
| chain_noisy | 1426 | 1 | 23.8 |
| envdet_step | 18 | 55 | 18.0 |
| lo_leak | 131 | 5 | 11.2 |
| sens | 143 | 5 | 11.0 |
| prescaler | 11 | 30 | 6.4 |
| prescaler_range | 67 | 5 | 6.0 |
| mix_start | 8 | 25 | 3.3 |
| ifamp_offset | 0 | 150 | 1.6 |
| g_loop_fast | 1 | 30 | 0.6 |
| rf_noise | 3 | 5 | 0.2 |
| rf_input | 1 | 5 | 0.1 |
| rf_stb | 1 | 5 | 0.1 |
| g_loop | 1 | 5 | 0.1 |
| ifamp_noise | 1 | 5 | 0.1 |
| logic | 3 | 1 | 0.1 |
| ifamp_ac | 1 | 5 | 0.0 |
| all | | 358 | 303 |

## 3 Commands

A fresh machine needs the kit under `PDK_ROOT`, ngspice, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for the datasheet's curves), and the `signoff` command. The commands below run the main job, the tests and the records that are too long for CI.

| Command         | What it runs                                                                                     |
|-----------------|--------------------------------------------------------------------------------------------------|
| `make chain`    | the LO search, then the whole receiver on transistors decoding 0 1011 0 from -50 dBm at the typical corner |
| `make check`    | the unit tests, `signoff run` on every configuration in `signoff/`, and the pending list (the same as CI) |
| `make layout`   | draws the IF amplifier into `build/gds/ifamp.gds`, which `make check` does before sign-off          |
| `make lo_sweep_mismatch` | lo_sweep with 5 fixed-seed mismatch samples at ss_cold and ff_cold, too long for CI |
| `make lo_drift_temperature CORNER=tt CODE=114 TEMPS=17,37` | lo_drift holding CODE while signoff sets each of TEMPS at CORNER |
| `make chain_mismatch` | the chain with 3 fixed-seed mismatch samples at ss_cold, too long for CI, recorded in `doc/corners.md` |
| `make crossings` | each block's short benches at the ten crossed corners of `benches/crossings.toml`, recorded in `doc/corners.md` |
| `make chain_strong` | the chain at tt from -20 dBm, the strongest input of the datasheet |
| `make lo_tables` | lo_sweep at the five corners, written into `model/lo_tables/` for the logic bench |
| `make flow_picture` | the flow bench at tt, then `doc/lo_cal_layout.png` from its routed GDS |
| `make plots_sim`, `make plots` | the runs behind the datasheet's curves, then the PNGs in `doc/` |
| `make datasheet RUN=build/signoff/limenrx LABEL="..."` | the datasheet's electrical table from a whole sign-off run |

One bench at one corner runs with `make BENCH CORNER=ss_cold`, for example `make lo_sweep CORNER=ff_cold`.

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
| `scripts/`       | measurement code                                                       |
| `tests/`         | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`       | configuration, locked limits and corners, pending list                 |
| `doc/`           | design review table, block notes, design failures                      |

## 6 Block status

The receiver's datasheet is [doc/datasheet.md](doc/datasheet.md). The state of each block's views is listed below. A run named "CI run" is the last whole `signoff run signoff/limenrx.toml` of section 2, and the benches after it are those that hold the block.

| Block | Schematic | Schematic simulation | Layout | DRC | LVS | Extracted simulation | Model |
|---|---|---|---|---|---|---|---|
| mixer | `circuits/mixer.spice` | CI run: rf_input, rf_noise, rf_stb, g_loop, g_loop_fast, mixer_conv, mix_start, startup, lo_leak, sens, chain | not drawn | not drawn | not drawn | not drawn | not built |
| ring | `circuits/ring.spice` | CI run: lo_sweep, lo_leak, prescaler_range, startup, chain; lo_drift by `signoff sim`, in section 5.3 of the note "limenrx LO path" | not drawn | not drawn | not drawn | not drawn | LO part of `model/lo_model.sv`, a table of f(code), used by the CI run's logic and the chain's search |
| prescaler | `circuits/prescaler.spice` | CI run: prescaler, prescaler_range, lo_sweep, lo_leak, startup, chain | not drawn | not drawn | not drawn | not drawn | in the LO part of `model/lo_model.sv` as a divide by 16 |
| ifamp | `circuits/ifamp.spice` | `signoff sim --schematic` of ifamp_ac, ifamp_noise and ifamp_offset, in section 5 of the note "IF amplifier layout" | `layout/ifamp.py` | CI run of `signoff/ifamp.toml`: no violation in KLayout or Magic | same run: 44 devices and 8 ports match | CI run: ifamp_ac, ifamp_noise, ifamp_offset, envdet_step, the mixer benches as its load, lo_leak, startup, sens, chain, chain_noisy; ifamp_gain25 in the CI run of `signoff/ifamp.toml` | not built |
| envdet | `circuits/envdet.spice` | CI run: envdet_step, and as the load in the IF amplifier's and the mixer's benches, lo_leak, startup, sens, chain | not drawn | not drawn | not drawn | not drawn | not built |
| slicer | `circuits/slicer.spice` | CI run: envdet_step, startup, chain; slicer_op and slicer_delay by `make crossings` | not drawn | not drawn | not drawn | not drawn | not built |
| bias | `circuits/bias.spice` | CI run: every analog bench but lo_sweep, prescaler and prescaler_range; bias_op and bias_startup by `make crossings` | not drawn | not drawn | not drawn | not drawn | not built |
| lo_cal | `rtl/lo_cal.sv` (RTL) | CI run: logic in Icarus against the model's LO part, and Yosys synthesis in `make build` | not through the OpenROAD flow | not run | not run | not run | the RTL is its own model |
