# limenrx

limenrx is a 2.44 GHz on-off-keyed command receiver for body-worn sensor chips on SKY130. It decodes 2 Mb/s OOK from a -50 dBm carrier with about 1.4 mA from a 1.62 to 1.98 V supply over 0 to 70 C. It is an uncertain-IF receiver. A free-running ring oscillator is set about 25 MHz below the carrier by a digital search against a 16 MHz reference, and a wide 5 to 50 MHz IF amplifier passes whatever IF results. Each of the five IF stages splits its tail current source into two halves joined by a MIM capacitor. That puts a zero at DC in every stage, so stage offsets are not amplified down the chain and no die needs trim.

Every analog block is a hand-written ngspice subcircuit on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1. The search logic is synthesisable SystemVerilog, and a real-number SystemVerilog model stands in for the ring during the search.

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

## 2 Results

The table below is `build/signoff/limenrx/spec/table.md` of the last whole `signoff run signoff/limenrx.toml`, run by `.ci/run` in a clean clone on 8 cores, with the bench that made each figure added. Every analog figure comes from the schematic netlists, with junction areas and estimated wire loads, and none yet from an extracted layout. Worst is the worst value over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot), and Where names the corner that gave it. The run ends in SIGNOFF OPEN, because the rows that are not measured yet stand in `signoff/pending`. Since that run the IF amplifier has been drawn, and the receiver configuration now simulates its extracted netlist. Its figures on both netlists are in the note "IF amplifier layout".

| Row | Limit | Worst | Unit | Where | Bench | Status |
|---|---|---|---|---|---|---|
| chain_decode_typ | at most 0 | 0 | bits | tt prf_dbm=-50 | chain | met on the schematic |
| chain_decode | at most 0 | 0 | bits | tt prf_dbm=-50 | chain | met on the schematic |
| supply_current | at most 2 | 1.3778 | mA | tt prf_dbm=-50 | chain | met on the schematic |
| lo_window | at most 10 | 3.806 | MHz | ff_hot | lo_sweep | met on the schematic |
| lo_step | at most 20 | 16.3 | MHz | ff_cold | lo_sweep | met on the schematic |
| prescaler_divide | at least 15.9, at most 16.1 | 16 |  | tt fin_ghz=2.2 | prescaler | met on the schematic |
| if_gain | at least 40 | 42.716 | dB | ss_cold | ifamp_ac | met on the schematic |
| if_offset | at most 40 | 12.73 | mV | ff_hot sample 24 | ifamp_offset | met on the schematic |
| if_noise | at most 150 | 89.487 | uV | ss_hot | ifamp_noise | met on the schematic |
| rf_noise_figure | at most 10 | 2.6563 | dB | ff_cold | rf_noise | met on the schematic |
| rf_stability | at least 45 | 79.332 | deg | ss_cold | rf_stb | met on the schematic |
| g_loop_stability | at least 45 | 60.066 | deg | ss_cold | g_loop | met on the schematic |
| startup | at most 1000 | 959.3 | ns | ss_hot | startup | met on the schematic |
| model_gain | at most 1 |  | dB |  | model | not measured |
| logic_failures | at most 0 | 0 |  | tt | logic | met |
| logic_reset | at most 0 | 0 |  | tt | logic | met |
| flow_setup_slack | at least 0 |  | ns |  | flow | not measured |
| flow_hold_slack | at least 0 |  | ns |  | flow | not measured |
| flow_drc | at most 0 |  |  |  | flow | not measured |
| sensitivity_estimate | at most -70 | -65.5 | dBm | ff_cold | sens | missed on the schematic (stretch) |
| chain_decode_55 | at most 0 | 0 | bits | tt prf_dbm=-55 | chain | met on the schematic (stretch) |
| noisy_zeros | at most 0 | 0 | bits | tt | chain_noisy | met on the schematic |
| if_output_noise | at most 40 | 23.7 | mV | tt | chain_noisy | met on the schematic |
| lo_leak | at most 20 | 4.67 | mV | ss_hot | lo_leak | met on the schematic |
| prescaler_range_low | at least 15.9, at most 16.1 | 16 |  | tt | prescaler_range | met on the schematic |
| prescaler_range_high | at least 15.9, at most 16.1 | 16 |  | ff_hot | prescaler_range | met on the schematic |
| gain_nmos_on | at least 100 | 117.01 | uA | ff_cold | rf_noise | met on the schematic |
| g_at_ref | at most 50 | 6.4064 | mV | ff_cold | rf_noise | met on the schematic |
| g_burst | at most 50 | 24.784 | mV | ss_cold | mixer_conv | met on the schematic |
| input_cap | at most 80 | 33.872 | fF | ss_hot | rf_input | met on the schematic |
| input_match | at most -10 | -18.288 | dB | ss_hot | rf_input | met on the schematic |
| detector_step | at least 2 | 2.5077 |  | ss_hot | envdet_step | met on the schematic |
| slicer_tail | at least 0.15 | 0.26099 | V | ss_cold | slicer_op | met on the schematic |
| if_gain_floor | at least 40 | 43.688 | dB | ss_cold | ifamp_ac | met on the schematic |
| if_gain_ceiling | at most 47 | 46.369 | dB | ff_hot | ifamp_ac | met on the schematic |
| search_top_2412 | at most 0 | 0 |  | tt | logic | met |
| search_start_2418 | at most 0 | 0 |  | tt | logic | met |
| search_top_2400 | at most 0 | 0 |  | tt | logic | met |

The sensitivity is an estimate and is labelled so. It combines the gain stage's .noise figure, the front end's gain from a short transient and the IF amplifier's .noise, adds 3 dB for the image, and assumes a 12 dB detection SNR over the IF noise bandwidth. The mixer core's own noise is left out, because ngspice has no periodic noise analysis. The rows model_gain and flow_* are not measured yet, because the model's IF part and the OpenROAD flow are not built.

The chain bench at each corner gave the figures below, equal in both CI runs described after the table. The bench times, search included, are from the first of them. The data delay is the largest delay of a data edge after the source edge that caused it.

| Corner  | Searched code | f_LO (MHz) | Bit errors | Supply (mA) | Data delay (ns) | Bench time (s) |
|---------|---------------|------------|------------|-------------|-----------------|----------------|
| tt      | 114           | 2413.2     | 0          | 1.378       | 92              | 1102           |
| ss_cold | 454           | 2415.3     | 0          | 1.243       | 116             | 1010           |
| ss_hot  | 397           | 2414.8     | 0          | 1.325       | 96              | 1045           |
| ff_cold | 23            | 2421.7     | 0          | 1.418       | 67              | 1144           |
| ff_hot  | 21            | 2420.3     | 0          | 1.546       | 62              | 1142           |

The -55 dBm chain at tt took 1130 s and decoded with no error. The chain times above come from a whole CI run that had the machine to itself, which took 55.5 minutes of wall time. In that run the noisy chain (full pattern, 50 ps noise steps) took 1815 s, started last, and set the end of the run. The noisy chain now sends 0 1 0 0 with 100 ps noise steps and took 1216 s in the next CI run, which ended in SIGNOFF OPEN with the same rows met. That run took 57 minutes, but another chain transient shared the machine for its first half, so its wall time overstates a clean run. Both runs are above the 45 minutes that a CI run must stay under. The benches add up to about 350 CPU-minutes, so 8 cores need about 45 minutes even when perfectly packed.

## 3 Commands

A fresh machine needs the kit under `PDK_ROOT`, ngspice, Icarus Verilog, Python 3 with numpy and pytest, and the `signoff` command. The commands below run the main job, the tests and the LO characterisation that is too long for CI.

| Command         | What it runs                                                                                     |
|-----------------|--------------------------------------------------------------------------------------------------|
| `make chain`    | the LO search, then the whole receiver on transistors decoding 0 1011 0 from -50 dBm at the typical corner |
| `make check`    | the unit tests, `signoff run` on every configuration in `signoff/`, and the pending list (the same as CI) |
| `make layout`   | draws the IF amplifier into `build/gds/ifamp.gds`, which `make check` does before sign-off          |
| `make lo_sweep_mismatch` | lo_sweep with 5 fixed-seed mismatch samples at ss_cold and ff_cold, too long for CI |
| `make lo_drift_temperature CORNER=tt CODE=114 TEMPS=17,37` | lo_drift holding CODE while signoff sets each of TEMPS at CORNER |
| `make chain_mismatch` | the chain with 3 fixed-seed mismatch samples at ss_cold, too long for CI, recorded in `doc/corners.md` |
| `make crossings` | each block's short benches at the ten crossed corners of `benches/crossings.toml`, recorded in `doc/corners.md` |

One bench at one corner runs with `make BENCH CORNER=ss_cold`, for example `make lo_sweep CORNER=ff_cold`.

## 4 Sign-off

`signoff` is the project's sign-off tool and is needed to run the benches. It supplies the corner's models, temperature, supply and seed, runs every bench at the typical, slow and fast corners, and holds each figure to the limits in `signoff/limenrx.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure listed in `signoff/pending`, which CI prints with the reason and the best figure of each open row.

## 5 Layout of the repository

The folders are listed below.

| Folder           | Contents                                                               |
|------------------|------------------------------------------------------------------------|
| `circuits/`      | one subcircuit a block                                                 |
| `benches/`       | ngspice decks and the command benches' scripts                         |
| `rtl/`, `model/` | search logic and the real-number model                                 |
| `layout/`        | the IF amplifier's layout script and the script for its picture        |
| `scripts/`       | measurement code                                                       |
| `tests/`         | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`       | configuration, locked limits and corners, pending list                 |
| `doc/`           | design review table, block notes, design failures                      |
