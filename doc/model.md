# Receiver model

## 1 Design

The receiver model is a real-number SystemVerilog description of the receive path from the antenna port to data, run in Icarus Verilog (`iverilog -g2012`). Each block is one module whose body is the block's equation, and every signal between blocks is a differential voltage held in a `real`. All blocks step on one tick of 0.1 ns, so the 25 MHz IF, the 50 MHz ripple of the detector and the load poles near 200 MHz are all resolved. Each pole is discretised by the bilinear transform with its corner prewarped, which places the corner exactly where it was fitted.

The LO part is the ring and prescaler model that the search already uses. It makes lo_div at f(code)/16 from a table of f(code). The mixer measures f_LO from the period of lo_div and puts the IF at the difference from the carrier, so the model follows whatever code the search chose. The front end (board match, gain stage and mixer) is one conversion gain from the open-circuit voltage of the 50 ohm port to the differential IF, with its output noise.

The IF amplifier is five identical stages. Each stage has a high-pass pole at its input, which stands for the split-tail capacitor, a gain of one fifth of the whole in dB, and a low-pass pole at its output, which stands for its load. Stage 5 limits its drive as V_lim tanh(v / V_lim) ahead of its load pole. The amplifier's input-referred noise is added at its input. Both noise sources are seeded Gaussian samples held for one tick, with an rms of the density over the root of twice the tick, so the density holds up to 5 GHz.

The detector is a full-wave rectifier with a gain and one filter pole, on top of the rest level of env minus env_ref. The slicer sets data when the detector output rises above its trip and clears it when the output falls below the trip less the hysteresis.

The blocks and their equations are listed below.

| Module       | File                    | Equation                                                                |
|--------------|-------------------------|-------------------------------------------------------------------------|
| lo_model     | `model/lo_model.sv`     | lo_div toggles every 8000 / f(code) ns                                  |
| mixer_model  | `model/mixer_model.sv`  | if = G_front rf_peak cos(2 pi (f_RF - f_LO) t) + front-end noise        |
| ifamp_stage  | `model/ifamp_model.sv`  | out = LP(f_lp) [A HP(f_hp) in], limited to V_lim in stage 5             |
| ifamp_model  | `model/ifamp_model.sv`  | five stages, A = if_gain / 5 in dB, input noise added ahead of stage 1  |
| envdet_model | `model/envdet_model.sv` | env = rest + LP(f_det) [k abs(in)]                                      |
| slicer_model | `model/slicer_model.sv` | data rises above the trip, falls below the trip less the hysteresis     |
| rx_model     | `model/rx_model.sv`     | the blocks above in series, with the tick                              |

Every fitted value is read at time 0 from a file of name and value pairs, named by `+params=PATH` (`model/model_parameters.sv`). A missing file, a missing name or a line that is not a name and a number stops the simulation.

## 2 Ports

The ports of rx_model are listed below. The step, the noise switch and the noise seed are module parameters (STEP_NS, NOISE and SEED).

| Port    | Direction | Type        | Description                                              |
|---------|-----------|-------------|----------------------------------------------------------|
| code    | input     | logic [8:0] | LO code                                                  |
| rf_peak | input     | real        | open-circuit peak voltage of the 50 ohm port (V)         |
| rf_mhz  | input     | real        | carrier frequency (MHz)                                  |
| data    | output    | logic       | slicer output                                            |
| lo_div  | output    | logic       | prescaler output of the LO part                          |

The ring's table is read from `+table=PATH`, one code and its frequency in MHz a line.

## 3 Parameters

The model bench (`benches/model.py`, bench model of `signoff/limenrx.toml`) fits every parameter at the corner of its run. The IF amplifier is simulated from its extracted layout (capacitance only) and every other block from its schematic. The simulations behind each parameter are listed below.

| Parameter           | Unit    | Simulation                                                                                   |
|---------------------|---------|----------------------------------------------------------------------------------------------|
| if_gain_db          | dB      | .ac of the IF amplifier loaded by the detector, 150 ohm a side; five identical stages fitted by least squares over the points within 20 dB of the peak |
| if_hp_mhz           | MHz     | the same fit                                                                                 |
| if_lp_mhz           | MHz     | the same fit                                                                                 |
| if_noise_nv         | nV/rtHz | ifamp_noise (.noise, sparse solver), noise from 5 to 50 MHz over the root of 45 MHz          |
| front_gain_db       | dB      | 120 ns transient of the board match, mixer and IF amplifier from -50 dBm at 2.44 GHz with the LO drive at 2.415 GHz, IF read over 40 to 120 ns |
| front_noise_nv      | nV/rtHz | rf_noise's noise figure, doubled for the image, on 50 ohm at 290 K, times the front-end gain  |
| limit_v             | V       | 10 mV limiting burst at 25 MHz through the IF amplifier; the level whose tanh limiter gives the measured 25 MHz output amplitude from the drive of the fitted stages |
| det_gain            |         | the same burst; detector step over the rectified mean of that limiter's output              |
| det_rest_v          | V       | the same run, env minus env_ref with no burst                                                |
| det_pole_mhz        | MHz     | the same deck, .ac of the impedance at env                                                   |
| slicer_trip_v       | V       | the same deck, a second slicer on a 0.11 V/us ramp above env_ref                             |
| slicer_hysteresis_v | V       | the same ramp, trip less the release                                                         |

The fitted values are given below. They come from the model bench in the CI run of commit e3f9e73 (`.ci/run` in a clean clone), on the extracted IF amplifier and schematic blocks.

| Parameter           | Unit    | tt     | ss_cold | ss_hot | ff_cold | ff_hot |
|---------------------|---------|--------|---------|--------|---------|--------|
| if_gain_db          | dB      | 45.46  | 44.07   | 44.56  | 46.01   | 47.13  |
| if_hp_mhz           | MHz     | 0.747  | 0.591   | 0.580  | 0.980   | 0.977  |
| if_lp_mhz           | MHz     | 188.1  | 153.1   | 148.3  | 242.8   | 235.4  |
| if_noise_nv         | nV/rtHz | 11.71  | 11.99   | 13.42  | 10.53   | 11.47  |
| front_gain_db       | dB      | 7.37   | 6.95    | 7.33   | 5.29    | 5.68   |
| front_noise_nv      | nV/rtHz | 4.73   | 4.33    | 4.85   | 3.68    | 4.13   |
| limit_v             | V       | 0.653  | 0.571   | 0.694  | 0.633   | 0.792  |
| det_gain            |         | 0.445  | 0.441   | 0.444  | 0.452   | 0.449  |
| det_rest_v          | mV      | -2.23  | -3.73   | -3.64  | -0.84   | -0.94  |
| det_pole_mhz        | MHz     | 6.37   | 4.75    | 4.65   | 9.17    | 8.96   |
| slicer_trip_v       | V       | 0.0921 | 0.0794  | 0.0978 | 0.0892  | 0.1122 |
| slicer_hysteresis_v | mV      | 23.3   | 26.3    | 26.4   | 20.1    | 20.2   |

The five-stage fit leaves an RMS residual of 0.07 to 0.09 dB. The input coupling's own high-pass pole near 0.25 MHz is not a separate parameter, so it is folded into if_hp_mhz.

## 4 Agreement with the transistors

The bench sends a 0.1 mV differential 25 MHz tone, gated on over 20 to 40 ns through 150 ohm a side, into a transient of the extracted IF amplifier loaded by the detector, and the same tone into the model's IF path in Icarus. Both gains are read by one least-squares fit of an offset, a slope and the tone over 100 to 260 ns. The limiting burst of section 3 is also run through the model's IF path, and the whole model then decodes the chain's pattern 0 1011 0 at 2 Mb/s from -50 dBm with both noise sources on and the LO at 2415 MHz. The IF noise is taken over the last '0' bit from 200 ns into it. The results of the same runs are given below.

| Figure                  | Unit | tt     | ss_cold | ss_hot | ff_cold | ff_hot |
|-------------------------|------|--------|---------|--------|---------|--------|
| transistor_gain_db      | dB   | 45.061 | 43.477  | 43.928 | 45.771  | 46.877 |
| model_gain_db           | dB   | 45.056 | 43.489  | 43.939 | 45.750  | 46.853 |
| if_gain_error_db        | dB   | 0.005  | 0.011   | 0.011  | 0.021   | 0.024  |
| step_v (transistors)    | V    | 0.241  | 0.207   | 0.244  | 0.243   | 0.296  |
| model_step_v            | V    | 0.237  | 0.202   | 0.239  | 0.240   | 0.293  |
| model_bit_errors        | bits | 0      | 0       | 0      | 0       | 0      |
| model_if_noise_mv       | mV   | 20.3   | 15.6    | 18.1   | 22.2    | 27.1   |
| CPU time of the bench   | s    | 27     | 26      | 25     | 25      | 26     |

The model's IF noise at tt (20.3 mV rms) is close to the 22.48 mV that the noisy chain gave on transistors in the same CI run (chain_noisy, extracted IF amplifier), although the two size the front-end noise differently. In the bench's `signoff sim` at tt recorded with commit bbad6bf (extracted IF amplifier, schematic blocks of that commit), which took 88 s of CPU time, the front-end transient (50 s) and the detector transient (23 s) took about four fifths of it.

## 5 Verification

The rows on the model are listed below.

| Row           | Figure                 | Limit           | Source                                                        |
|---------------|------------------------|-----------------|---------------------------------------------------------------|
| model_gain    | model.if_gain_error_db | at most 1 dB    | the specification                                             |
| model_hp_pole | model.f_hp_mhz         | at most 1.25 MHz | project; five poles at 1.25 MHz lose 1.3 dB at the 5 MHz band edge |

The planted fault `tests/faults/split_tail_cap.patch` enters the split-tail capacitor of stage 1 with a tenth of its area, in the schematic and the layout script alike, so that the patched layout still matches its schematic and the receiver can simulate its merged extraction (see the IF amplifier layout note, section 6). A layout-only slip of the same kind is refused by that match before any bench runs. With the first form of the patch, on the layout script alone and with Magic's netlist simulated directly, on the patched copy the least IF gain from 5 to 50 MHz fell to 38.1 to 40.3 dB, below 40 dB at four corners (the if_gain fault entry of `signoff run --only faults -j 2`, which was stopped once that entry had ended), and the fitted if_hp_mhz rose to 1.81 (tt), 1.43 (ss_cold), 1.36 (ss_hot), 2.33 (ff_cold) and 2.34 MHz (ff_hot) against at most 1.25 MHz (`signoff sim` of the model bench on the patched copy, extracted IF amplifier). The fault entry on model_hp_pole was not run by `signoff run`, because that run first simulates every row of the specification without the fault. The five identical stages also follow the faulted amplifier less well, and the model's gain error rose to 0.83 to 1.12 dB.

The model's own equations are tested in `tests/test_model.py`: the IF path's gain at 5, 25 and 100 MHz against the fitted five-stage response, the detector step and slicer states under a limiting burst, the output noise against the input density over the response, and a garbled or missing parameter file. `tests/test_model_fit.py` tests the fits and measures with known answers.

## 6 Limits of the model

Stages 1 to 4 do not limit, so the inner stages of the model swing further than the transistors under a strong carrier. The output of stage 5 and the detector step still follow the transistors within 3% for the limiting burst. The slicer has no delay. The front-end noise comes from the gain stage's .noise figure, because ngspice has no periodic noise analysis, so the mixer core's own noise is left out, as in the sensitivity estimate. The front end has no selectivity of its own, so a blocker study must add the board match's response.
