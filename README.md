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
| mixer     | `circuits/mixer.spice`     | MIM DC block, complementary RF gain stage above node g, single-balanced mixer below it, servo holding node g |
| ring      | `circuits/ring.spice`      | three-stage pseudo-differential ring, top and bottom res_high_po arrays on one 9-bit code, LO buffers |
| prescaler | `circuits/prescaler.spice` | four TSPC divide-by-2 stages and a buffer                              |
| ifamp     | `circuits/ifamp.spice`     | MIM input coupling, five resistively loaded NMOS pairs with split tails |
| envdet    | `circuits/envdet.spice`    | source-coupled full-wave detector and its replica                      |
| slicer    | `circuits/slicer.spice`    | PMOS-input continuous-time comparator with hysteresis                  |
| bias      | `circuits/bias.spice`      | constant-gm reference on res_high_po, mirrors, vg_ref, vcm, vb_det     |
| rx        | `circuits/rx.spice`        | receiver top for the chain testbench (not a listed cell)               |
| lo_cal    | `rtl/lo_cal.sv`            | LO count against clk_ref and successive-approximation code search      |
| lo_model  | `model/lo_model.sv`        | ring and prescaler as a table of f(code), for the search               |

## 2 Results

RESULTS

## 3 Commands

A fresh machine needs the kit under `PDK_ROOT`, ngspice, Icarus Verilog, Python 3 with numpy and pytest, and the `signoff` command. The two commands below run the main job and the tests.

| Command         | What it runs                                                                                     |
|-----------------|--------------------------------------------------------------------------------------------------|
| `make chain`    | the LO search, then the whole receiver on transistors decoding 0 1011 0 from -50 dBm at the typical corner |
| `make check`    | the unit tests, `signoff run` on every configuration in `signoff/`, and the pending list (the same as CI) |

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
| `scripts/`       | measurement code                                                       |
| `tests/`         | unit tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/`       | configuration, locked limits and corners, pending list                 |
| `doc/`           | design review table, block notes, design failures                      |
