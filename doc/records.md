# limenrx model records

## 1 Records

The model records run the receiver model over stimuli that no transistor run can afford: the LO search over each corner's f(code) table, the bit error rate against input power with the fitted noise, and the level of a second carrier that makes a '0' read '1' against its offset from the LO. They are make targets outside CI. Every figure in this note comes from the model (view: model), whose parameters were fitted by the model bench at the same corner on the extracted IF amplifier and schematic blocks, and whose f(code) table comes from lo_sweep on the schematic ring and prescaler.

Each corner's model bench (`signoff sim signoff/limenrx.toml model --corner C`) and lo_sweep run are kept under `build/records/model_C` and `build/records/lo_sweep_C` and are reused by every record. The targets are listed below. `make -j 2` runs the benches that a target needs two at a time, and each record runs at most two simulations at once.

| Target                   | Record                                                                  | Corners          | Table                          | Plot                  |
|--------------------------|-------------------------------------------------------------------------|------------------|--------------------------------|-----------------------|
| `make calibration`       | rtl/lo_cal.sv against each corner's table, in Icarus                    | all five         | `doc/records/calibration.csv`  |                       |
| `make ber`               | error-free level at every corner, then the BER at tt and the worst one  | all five         | `doc/records/ber.csv`          | `doc/ber.png`         |
| `make selectivity`       | second-carrier level against offset from the LO                         | tt               | `doc/records/selectivity.csv`  | `doc/selectivity.png` |
| `make record_simulators` | one record in Icarus and in Verilator                                   | tt               | `doc/records/simulators.csv`   |                       |
| `make chain_blocker`     | the chain on transistors with a second carrier at +12.8 MHz             | tt               | section 6                      |                       |

The tables are written by `scripts/model_records.py` and the plots by `scripts/record_plots.py`. They are generated files, refreshed only by their targets.

### 1.1 Testbench

`benches/model_records_tb.sv` contains the blocks of rx_model with the same seeds (front end SEED, IF amplifier SEED + 1), and a second, noiseless front end for the second carrier whose output is summed at the IF. The front end is linear, so the sum is the front end driven by both carriers. The pattern is PRBS15 (x^15 + x^14 + 1) from seed 21845 at 2 Mb/s, with 10 ns edges and a start at 1000 ns. A bit is right when data holds the sent value from 200 ns into the bit to its end, as in the chain bench. The LO part runs at the code that the search keeps on the corner's table, and the carrier is at 2440 MHz. Every record uses noise seed 1.

The records run the model in Verilator (`verilator --binary --timing --public-flat-rw`) from the same sources as Icarus. Icarus needs 495 to 531 CPU-s per simulated millisecond on this machine, so one 10^4-bit point would take about 2600 CPU-s, against about 80 CPU-s in Verilator. Section 5 compares the two simulators.

## 2 Calibration

The search (`rtl/lo_cal.sv` with `benches/search_tb.sv`) ran in Icarus against each corner's whole table from lo_sweep (`make calibration`, 3.7 CPU-s for all five). The results are given below. The IF is 2440 MHz less f(code), and the duration counts reference cycles at 16 MHz from the start pulse to cal_done. The nearest code is the code whose table frequency is closest to 2415 MHz.

| Corner  | Kept code | f(code) (MHz) | IF (MHz) | cal_fail | Nearest code | Nearest f (MHz) | Count | Cycles | Duration (us) |
|---------|-----------|---------------|----------|----------|--------------|-----------------|-------|--------|---------------|
| tt      | 114       | 2415.24       | 24.76    | 0        | 114          | 2415.24         | 2416  | 10490  | 655.6         |
| ss_cold | 452       | 2414.58       | 25.42    | 0        | 452          | 2414.58         | 2415  | 10490  | 655.6         |
| ss_hot  | 395       | 2413.71       | 26.29    | 0        | 396          | 2415.15         | 2414  | 10490  | 655.6         |
| ff_cold | 22        | 2410.20       | 29.80    | 0        | 22           | 2410.20         | 2410  | 10490  | 655.6         |
| ff_hot  | 20        | 2409.39       | 30.61    | 0        | 20           | 2409.39         | 2409  | 10490  | 655.6         |

The search always takes ten measurements of 16 settling, 1024 counting, 8 draining and 1 deciding cycle, so it lasts 10490 cycles at every corner. At ss_hot it kept code 395 in place of the nearest code 396. Code 396 (2415.15 MHz) counted 2416 and code 395 (2413.71 MHz) counted 2414, one above each frequency. Both lie one count from 2415, and the search keeps the lower code on a tie. The kept code is 1.3 MHz further from 2415 MHz than the best one and lies well inside 2405 to 2425 MHz.

## 3 Bit error rate

`make ber` first finds, at every corner, the lowest input power that decodes 1000 bits with no error, by bisection from -80 to -40 dBm to 0.1 dB. The worst corner is the one that needs the most power. The BER is then counted over 10^4 bits a point at tt and at that corner, on a grid of tenths of a dB about each corner's error-free level. The input power is the available power at the 50 ohm port.

The error-free levels are given below.

| Corner  | Code | IF in the model (MHz) | Error-free over 1000 bits (dBm) | CPU (s) |
|---------|------|-----------------------|---------------------------------|---------|
| tt      | 114  | 24.54                 | -57.7                           | 121     |
| ss_cold | 452  | 25.27                 | -55.9                           | 105     |
| ss_hot  | 395  | 26.00                 | -55.6                           | 101     |
| ff_cold | 22   | 29.64                 | -57.2                           | 95      |
| ff_hot  | 20   | 30.36                 | -56.4                           | 90      |

The worst corner is ss_hot, which needs 2.1 dB more than tt. Its slicer trip is 0.5 dB higher and its front-end and IF gain 1.0 dB lower, and its detector pole (4.6 MHz against 6.4 MHz) slows the step that must cross the trip within 200 ns.

The BER points are given below, and `doc/ber.png` plots them. Every point holds 10^4 bits, 4898 '1' and 5102 '0' bits.

| Corner | Input power (dBm) | Ones missed   | Zeros read as '1' | BER      |
|--------|-------------------|---------------|-------------------|----------|
| tt     | -57.2             | 0 of 4898     | 0 of 5102         | 0        |
| tt     | -57.4             | 0 of 4898     | 0 of 5102         | 0        |
| tt     | -57.5             | 0 of 4898     | 0 of 5102         | 0        |
| tt     | -57.6             | 0 of 4898     | 0 of 5102         | 0        |
| tt     | -57.7             | 0 of 4898     | 0 of 5102         | 0        |
| tt     | -57.8             | 2 of 4898     | 0 of 5102         | 2.00e-04 |
| tt     | -57.9             | 10 of 4898    | 0 of 5102         | 1.00e-03 |
| tt     | -58.0             | 35 of 4898    | 0 of 5102         | 3.50e-03 |
| tt     | -58.1             | 129 of 4898   | 0 of 5102         | 1.29e-02 |
| tt     | -58.2             | 342 of 4898   | 0 of 5102         | 3.42e-02 |
| tt     | -58.4             | 1220 of 4898  | 0 of 5102         | 1.22e-01 |
| tt     | -58.7             | 3740 of 4898  | 0 of 5102         | 3.74e-01 |
| tt     | -59.7             | 4898 of 4898  | 0 of 5102         | 4.90e-01 |
| ss_hot | -55.1             | 0 of 4898     | 0 of 5102         | 0        |
| ss_hot | -55.3             | 0 of 4898     | 0 of 5102         | 0        |
| ss_hot | -55.4             | 0 of 4898     | 0 of 5102         | 0        |
| ss_hot | -55.5             | 0 of 4898     | 0 of 5102         | 0        |
| ss_hot | -55.6             | 2 of 4898     | 0 of 5102         | 2.00e-04 |
| ss_hot | -55.7             | 26 of 4898    | 0 of 5102         | 2.60e-03 |
| ss_hot | -55.8             | 120 of 4898   | 0 of 5102         | 1.20e-02 |
| ss_hot | -55.9             | 346 of 4898   | 0 of 5102         | 3.46e-02 |
| ss_hot | -56.0             | 774 of 4898   | 0 of 5102         | 7.74e-02 |
| ss_hot | -56.1             | 1332 of 4898  | 0 of 5102         | 1.33e-01 |
| ss_hot | -56.3             | 2413 of 4898  | 0 of 5102         | 2.41e-01 |
| ss_hot | -56.6             | 4562 of 4898  | 0 of 5102         | 4.56e-01 |
| ss_hot | -57.6             | 4898 of 4898  | 0 of 5102         | 4.90e-01 |

Every error is a '1' that was missed, and no '0' read '1' at any point. The BER falls from 12% to none within 0.7 dB at tt (-58.4 to -57.7 dBm) and within 0.6 dB at ss_hot (-56.1 to -55.5 dBm). Below that it settles at 0.49, the share of '1' bits in the record. The receiver decodes 10^4 bits without error from -57.7 dBm at tt and from -55.5 dBm at ss_hot.

The model's sensitivity is set by the gain ahead of the slicer, not by noise. A '1' is decoded when the detector step crosses the slicer's trip within 200 ns of the bit's start, and the detector's noise only spreads that edge over about half a dB. The noise-limited sensitivity estimate (row sensitivity_estimate, -65.5 dBm at ff_hot in the CI run of commit e3f9e73, IF amplifier extracted, other blocks schematic, with a 12 dB detection SNR assumed) is therefore about 9 dB better than the model's error-free level at the same corner (-56.4 dBm).

## 4 Selectivity

`make selectivity` finds, at tt and at each offset from the LO, the lowest level of a second carrier that makes a '0' read '1'. The wanted carrier sends the PRBS15 pattern at -50 dBm, and the second carrier is on during the '0' bits only, as in the chain bench (`benches/chain.py --blocker-dbm`). The criterion is any '0' read '1' over 400 bits (about 200 '0' bits), with both noise sources on. Each level is bisected from -100 to 0 dBm to 0.1 dB, and every bracket end was checked.

The offset is taken from the LO that the model runs at (2415.459 MHz at code 114), 0.218 MHz above the table's 2415.241 MHz, because the LO part rounds its half period of 3.3123 ns to the 1 ps time precision. The model's front end has no selectivity of its own, so the second carrier is scaled by the response of the board match and gain stage relative to 2440 MHz. That response is the .ac of `benches/match_response.sp` at tt (port to the gain stage output, static LO, schematic mixer with the IF amplifier and detector as its load, `signoff sim benches/records.toml match_response`). It peaks at 2411 MHz and stays within 3 dB from 2167 to 2611 MHz.

The levels are given below for each offset on both sides of the LO, with the match response that scaled the second carrier. `doc/selectivity.png` plots them.

| Offset (MHz) | Level below the LO (dBm) | Level above the LO (dBm) | Match below (dB) | Match above (dB) |
|--------------|--------------------------|--------------------------|------------------|------------------|
| 0.5          | -51.6                    | -51.6                    | +0.08            | +0.08            |
| 1            | -53.6                    | -53.8                    | +0.08            | +0.08            |
| 2            | -59.5                    | -59.5                    | +0.08            | +0.07            |
| 3            | -60.9                    | -60.9                    | +0.08            | +0.07            |
| 4            | -60.9                    | -60.9                    | +0.08            | +0.07            |
| 4.5          | -61.3                    | -61.3                    | +0.08            | +0.07            |
| 5            | -61.0                    | -60.9                    | +0.08            | +0.07            |
| 5.5          | -60.8                    | -60.8                    | +0.08            | +0.07            |
| 6            | -60.8                    | -60.9                    | +0.08            | +0.07            |
| 8            | -60.5                    | -60.5                    | +0.08            | +0.06            |
| 10           | -60.4                    | -60.4                    | +0.08            | +0.06            |
| 12.8         | -60.2                    | -60.1                    | +0.07            | +0.05            |
| 15           | -59.9                    | -59.9                    | +0.07            | +0.04            |
| 20           | -59.7                    | -59.7                    | +0.06            | +0.02            |
| 25           | -60.0                    | -60.1                    | +0.04            | -0.00            |
| 30           | -59.7                    | -59.8                    | +0.02            | -0.03            |
| 35           | -59.3                    | -59.3                    | +0.00            | -0.07            |
| 40           | -59.2                    | -59.1                    | -0.03            | -0.11            |
| 45           | -59.0                    | -58.9                    | -0.06            | -0.15            |
| 48           | -59.0                    | -58.8                    | -0.08            | -0.18            |
| 50           | -58.6                    | -58.6                    | -0.09            | -0.20            |
| 52           | -58.6                    | -58.5                    | -0.11            | -0.22            |
| 55           | -58.4                    | -58.3                    | -0.13            | -0.25            |
| 60           | -58.1                    | -58.1                    | -0.17            | -0.30            |
| 70           | -57.2                    | -57.0                    | -0.27            | -0.43            |
| 80           | -56.5                    | -56.2                    | -0.37            | -0.57            |
| 100          | -54.3                    | -54.1                    | -0.61            | -0.89            |
| 120          | -52.0                    | -51.7                    | -0.88            | -1.25            |
| 150          | -48.1                    | -47.7                    | -1.33            | -1.87            |
| 200          | -41.4                    | -40.5                    | -2.13            | -3.00            |

Any carrier from 2 to 80 MHz off the LO, on either side, makes '0' bits read '1' once it is stronger than -61.3 to -56.2 dBm. There are no edges at 5 and 50 MHz. The five stages' poles (0.75 and 188 MHz at tt) put the IF amplifier's 3 dB band at about 2 to 73 MHz, wider than the 5 to 50 MHz that it must pass, and the front end stays within 0.6 dB over 80 MHz either side. The level rises only below 2 MHz (-51.6 dBm at 0.5 MHz) and beyond 80 MHz (-40.5 dBm at +200 MHz). The two sides agree within 0.3 dB out to 80 MHz.

The lowest levels lie near 4.5 MHz (-61.3 dBm), about 1 dB below those at 12 to 25 MHz. At a low IF the detector's 6.4 MHz pole passes the rectified ripple at twice the IF, and its peaks reach the slicer first. A second carrier needs about 2.4 dB less than a wanted '1' (-60.1 dBm at +25 MHz against -57.7 dBm error-free), because after a '1' it only has to hold the detector above the release level, 23 mV below the trip. The design review (R20) found that -55 dBm at 12.8 MHz trips the slicer. The model puts the level there 5 dB lower.

## 5 Simulators

The same testbench and sources ran in both simulators at tt (`make record_simulators`). The noiseless error-free level over 20 bits was bisected in both, and one noisy point at -58.3 dBm was counted over 2000 bits in both. The results are given below.

| Simulator | Noiseless error-free level (dBm) | Ones missed at -58.3 dBm (of 2000 bits) | BER      | CPU per simulated ms (s) |
|-----------|----------------------------------|-----------------------------------------|----------|--------------------------|
| Icarus    | -58.12                           | 121                                     | 6.05e-02 | 531                      |
| Verilator | -58.12                           | 112                                     | 5.60e-02 | 15.8                     |

In a one-off comparison with the noise off, both simulators gave the same IF, IF amplifier output and detector output to the ten digits printed. With the noise on, the draws are the same (`tests/test_records.py`), but single bits at the edge of the BER curve in section 3 are decided differently. In a one-off run of 200 bits at -58.3 dBm, Icarus missed 12 ones and Verilator 8, with 7 in common. The counts over 2000 bits agree within their statistical spread.

## 6 Transistor point

The model's level at +12.8 MHz is -60.1 dBm, the tripping end of its last 0.1 dB bracket. `benches/records.toml` adds the bench chain_blocker, which runs `benches/chain.py --blocker-dbm -60.1 --blocker-offset-mhz 12.8` at tt, and `make chain_blocker` runs it into `build/records/chain_blocker` (about 25 CPU-minutes). Its zero_errors figure counts the chain's three '0' bits read as '1'. A count above zero puts the transistors' level at or below the model's, and a zero count puts it above.

The run (`make chain_blocker` at commit 67612ab, pattern from 900 ns, IF amplifier extracted) searched code 114 (2413.2 MHz), put the second carrier at 2426.0 MHz and decoded every bit with no '0' read as '1' (zero_errors 0, bit errors 0). The largest data delay rose to 141.5 ns from 99.0 ns without the second carrier, and the supply current was 1.49 mA. So the transistors' level at +12.8 MHz lies above -60.1 dBm, and the model's curve is on the safe side there by a margin that this one run does not measure. The run took 1472 s, 208 s of it for the search, on a machine shared with other simulations.

## 7 CPU time

The CPU time of each run is given below. The benches ran on a machine shared with other simulations, so their wall times are only a guide.

| Run                                               | Corners            | CPU (s)                       | Wall (s) |
|---------------------------------------------------|--------------------|-------------------------------|----------|
| model bench, `signoff sim ... model`              | tt, ss_cold, ss_hot, ff_cold, ff_hot | 115, 92, 98, 94, 73 | 124, 93, 99, 95, 73 |
| lo_sweep, `signoff sim ... lo_sweep`              | tt, ss_cold, ss_hot, ff_cold, ff_hot | one ngspice thread each | 833, 790, 761, 757, 688 |
| match_response, `signoff sim benches/records.toml` | tt                 | about 1                       | 2        |
| calibration                                       | all five           | 3.7                           | 4        |
| ber: error-free levels                            | all five           | 512                           |          |
| ber: 26 points of 10^4 bits                       | tt, ss_hot         | 2107 (60 to 106 a point)      |          |
| ber, whole                                        |                    | 2649                          | 2653     |
| selectivity: 60 offsets of 12 evaluations each    | tt                 | 2543 (26 to 45 an offset)     |          |
| selectivity, whole                                |                    | 2569                          | 2574     |
| record_simulators                                 | tt                 | 667                           | 599      |

The ber and selectivity records were run with `scripts/model_records.py RECORD --runs build/records --jobs 1`, side by side, so that two simulations ran at once. Their make targets run the same script with two simulations each.

## 8 Failures

- The first BER and selectivity runs used Verilator without `--public-flat-rw`. Verilator kept each `$dist_normal` seed in a temporary that was never written back, so the draws never advanced and the model had a fixed offset in place of noise. That BER went from none to every '1' lost within 0.2 dB, and at -58.3 dBm Verilator missed 904 of 2000 bits where Icarus missed 121. The records were rerun with the flag, and `tests/test_records.py` now checks that Verilator's draws in two instances match Icarus.
- The first BER grid had half-dB steps. In that run, with the fixed offset above, every point at tt was either clean or lost every '1', so the grid was narrowed to tenths of a dB about each corner's error-free level. With the noise in place the BER still rises from none to 12% within 0.7 dB.
- The first selectivity run, also with the fixed offset, took offsets from the table's f(code). The model's LO runs 0.218 MHz higher, so the IF at -1 MHz was 1.22 MHz and at +1 MHz 0.78 MHz, and the two levels differed by 2.6 dB (-55.0 and -52.4 dBm). The record now takes offsets from the model's own LO.
- The BER is not a noise-limited curve (section 3), so the input powers of -75 to -55 dBm in 2 dB steps that were first planned would show nothing between none and half of all bits.

## 9 Limits

The records need the model built in Verilator with `--public-flat-rw` (section 8). The model's front end is linear and has no compression, so levels above about -30 dBm are outside what it describes. The mixer model has no LO harmonics, so a second carrier near three times the LO is not represented. The second carrier's response comes from a small-signal .ac with both LO switches on. The selectivity and BER at corners other than tt and the worst one, and the chain with a second carrier, have not been run.
