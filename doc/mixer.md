# Current-reused mixer

## 1 Design

The mixer follows the current-reused mixer of "An ultra-low-power RF transceiver for WBANs in medical applications" (Zhang, Kuang and Wu, Journal of Semiconductors, 2011), section 3.1.1. A complementary RF gain stage sits above node g and a single-balanced mixer below it, so both share one stack current of about 160 uA at tt.

RF enters through a 1.25 pF MIM DC block, which keeps the board's series inductor from pulling the gain NMOS gate to ground. The gain NMOS has its source and body on node g and is self-biased through a 150 kohm res_high_po from the output. The gain PMOS takes RF through its own 0.29 pF MIM capacitor and its gate bias through 23 kohm from the servo. A 2.7 kohm load, AC-coupled to node g, keeps the output within about 50 degrees of the inverted input. Without it the output lags by about 67 degrees and Cgd turns into an input conductance that halves the input resistance. The gain stage input then stays near 11 kohm, which the Q 15 board match needs.

Node g is decoupled by 20 pF and held at vg_ref by a servo. Its degenerated PMOS pair drives an NMOS that sets the current of a diode-connected PMOS, which the gain PMOS mirrors. The servo therefore sets the PMOS current, and any mirror error or rectified signal current moves the PMOS gate rather than node g. A 20 pF capacitor in series with 7.5 kohm at the OTA output makes the servo cross between 76 and 172 kHz (g_loop), below the self-bias loop. The series resistor puts a zero near 1 MHz, which matters only while the servo runs faster during start-up (section 2).

Below node g, two 150 ohm res_high_po loads, each shunted by 4.2 pF, feed two W=5 um LO switches. The RF transconductor has 28 fingers of 0.84 um and is biased from a one-finger replica carrying 10 uA from a local mirror of nb_mix. RF reaches it from the gain stage output through 0.39 pF.

## 2 Start-up

After a supply ramp the servo's hold capacitor is discharged, the gain stage carries no current and node g sits at 0 V. A start-up aid and two timed phases of the servo bring node g to vg_ref.

The aid charges the hold capacitor from the supply through an NMOS follower while a half-size copy of the mirror NMOS, driven from the capacitor side, carries less than a 1.75 uA reference. The reference lies 12 to 22 % below the least final current of the copy (ff_cold), so the aid is off at the operating point of every corner. Once the aid has stopped, a third device adds to the copy, which keeps the aid off while the servo pulls back an overshoot.

In the power-up phase a 0.8 pF capacitor charges from about 0.5 uA of the local P bias, and two inverters square it into the signal fast. While fast is low, one PMOS ties the gain NMOS gate to the stage output across the 150 kohm self-bias resistor, and another shorts 200 kohm of the 1 Mohm servo degeneration. The gate then no longer charges through 150 kohm and the 1.25 pF DC block, which removes the plant's slow pole near 0.6 MHz, and the servo pair runs undegenerated. No DC current flows in the self-bias resistor, so the operating point does not move when the phase ends. Both switches change within nanoseconds, because the servo at full gain with the self-bias resistor back in place has only 17 to 34 degrees of phase margin.

In the settling phase a PMOS keeps the other 800 kohm of the degeneration shorted until a 2 pF timer, charged by about 0.3 uA, nears half the supply. The servo is then two to four times faster than its final loop while the IF amplifier's input couplings charge from vcm and draw on node g. The timer puts the degeneration back gradually. Both capacitors discharge only through junctions, so a short supply dip does not re-arm either phase.

The servo configurations are listed below with the phase value that g_loop_fast uses to hold each of them.

| Configuration  | phase  | prime | timer             | Degeneration       | Self-bias resistor | Ends (mix_start)                    |
|----------------|--------|-------|-------------------|--------------------|--------------------|-------------------------------------|
| Power-up       | 0      | 0     | 0                 | none               | bypassed           | fast rises, 1.2 to 1.6 us           |
| Settling       | 1      | vdd   | 0                 | 200 kohm           | in place           | timer at 70 % of vdd, 6.1 to 9.0 us |
| Handover       | 2 to 5 | vdd   | 30 to 60 % of vdd | 200 kohm to 1 Mohm | in place           |                                     |
| Final (g_loop) |        | vdd   | vdd               | 1 Mohm             | in place           |                                     |

The start-up figures are given below (signoff sim of each bench at each corner, schematic). mix_start ramps the supply and the 10 uA bias current from 0 V in 100 ns with the bias block in place and the IF amplifier as load, and runs for 12 us. startup ramps the whole receiver in the same way and ends at 1 us. Ready times count from the supply reaching 90 % until node g stays within 20 mV of vg_ref. g_late_mv is the largest distance from vg_ref between 800 ns after the supply reached 90 % and the end of the record, which lies after both phases have ended.

| Figure (bench)                          | Limit    | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|-----------------------------------------|----------|-------|---------|--------|---------|--------|
| ready_ns (startup)                      | 800 max  | 486.6 | 567.6   | 647.4  | 498.8   | 540.6  |
| g_ready_ns (mix_start)                  | 800 max  | 464.9 | 593.5   | 685.2  | 501.3   | 543.2  |
| g_late_mv (mix_start)                   | 20 max   | 7.4   | 5.0     | 6.3    | 7.6     | 7.6    |
| power_up_end_us (mix_start)             |          | 1.41  | 1.57    | 1.62   | 1.22    | 1.25   |
| settling_end_us (mix_start)             |          | 7.19  | 7.56    | 8.98   | 6.13    | 6.64   |
| phase_margin_deg, phase 0 (g_loop_fast) | 45 min   | 61.6  | 60.1    | 67.7   | 64.9    | 66.5   |
| ugf_mhz, phase 0 (g_loop_fast)          |          | 1.17  | 1.02    | 0.80   | 1.31    | 1.12   |
| phase_margin_deg, phase 1 (g_loop_fast) | 45 min   | 64.8  | 55.8    | 68.8   | 71.6    | 72.1   |
| ugf_mhz, phase 1 (g_loop_fast)          |          | 0.300 | 0.326   | 0.204  | 0.308   | 0.284  |
| phase_margin_deg, phase 2 (g_loop_fast) | 45 min   | 65.2  | 56.2    | 69.0   | 71.9    | 72.3   |
| phase_margin_deg, phase 3 (g_loop_fast) | 45 min   | 67.2  | 58.4    | 69.6   | 75.5    | 73.3   |
| phase_margin_deg, phase 4 (g_loop_fast) | 45 min   | 76.6  | 66.5    | 73.0   | 84.0    | 79.0   |
| phase_margin_deg, phase 5 (g_loop_fast) | 45 min   | 82.3  | 70.4    | 79.4   | 85.7    | 85.0   |
| phase_margin_deg (g_loop)               | 45 min   | 83.0  | 70.8    | 82.4   | 85.8    | 86.2   |

With ten fixed-seed mismatch samples, node g never came within 20 mV of vg_ref at ss_hot or ss_cold, because the servo's own input offset is larger than that (section 6).

## 3 Ports

The ports are listed below in subcircuit order.

| Port   | Direction | Description |
|--------|-----------|-------------|
| vdd    | supply    | 1.62 to 1.98 V |
| vss    | supply    | ground |
| rf_in  | input     | RF from the board match, DC-blocked on chip |
| lo_p   | input     | LO, rail to rail |
| lo_n   | input     | LO, rail to rail, antiphase |
| if_p   | output    | IF, near vg_ref, into MIM coupling of the IF amplifier |
| if_n   | output    | IF, near vg_ref |
| nb_mix | bias      | N unit gate voltage (10 uA) |
| vg_ref | bias      | node g reference, about 0.35 V, high impedance |

## 4 Operating point

The stack voltages at ss_cold are given below (rf_noise at ss_cold in the last whole signoff run, schematic, bias block in place, LO static with both switches on).

| Node                                 | Voltage |
|--------------------------------------|---------|
| vdd                                  | 1.620 V |
| gain stage output (PMOS drain)       | 1.232 V |
| PMOS gate                            | 0.448 V |
| node g                               | 0.333 V |
| if_p                                 | 0.317 V |
| switch source (transconductor drain) | 0.294 V |

## 5 Results

The figures below come from `signoff sim` of each bench at each corner (schematic), with the bias block in place and the IF amplifier and detector loading if_p and if_n. The board match carries the loss of real parts. IF and RF levels are for -50 dBm available at the 50 ohm port. The conversion gain is the differential IF amplitude at 25 MHz over the amplitude at the gain stage input.

| Figure (bench)                     | Limit    | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|------------------------------------|----------|-------|---------|--------|---------|--------|
| nf_db (rf_noise)                   | 10 max   | 4.02  | 3.89    | 3.89   | 4.19    | 4.19   |
| gain_id_ua (rf_noise)              | 100 min  | 160.0 | 178.2   | 208.7  | 117.0   | 145.5  |
| g_error_mv (rf_noise)              | 50 max   | 0.8   | 0.9     | 3.2    | 6.4     | 4.9    |
| phase_margin_deg (rf_stb)          | 45 min   | 118.8 | 89.3    | 112.6  | 132.2   | 130.2  |
| ugf_mhz (rf_stb)                   |          | 0.303 | 0.336   | 0.147  | 0.346   | 0.359  |
| phase_margin_deg (g_loop)          | 45 min   | 83.0  | 70.8    | 82.4   | 85.8    | 86.2   |
| ugf_mhz (g_loop)                   |          | 0.084 | 0.172   | 0.076  | 0.082   | 0.076  |
| cin_ff (rf_input)                  | 80 max   | 33.1  | 34.3    | 34.4   | 32.2    | 32.1   |
| rin_kohm (rf_input)                |          | 10.9  | 10.1    | 10.6   | 12.1    | 12.2   |
| s11_db (rf_input)                  | -10 max  | -12.5 | -11.3   | -11.6  | -13.7   | -13.7  |
| vin_mv_peak (mixer_conv)           |          | 12.7  | 12.4    | 12.6   | 13.0    | 13.1   |
| rf_gain_db (mixer_conv)            |          | 6.5   | 6.7     | 5.9    | 5.4     | 5.5    |
| if_mv_peak (mixer_conv)            |          | 4.7   | 5.1     | 5.3    | 3.1     | 3.4    |
| conv_gain_db (mixer_conv)          |          | -8.6  | -7.7    | -7.6   | -12.6   | -11.7  |
| lo_leak_mv (mixer_conv)            |          | 2.9   | 2.6     | 3.2    | 2.4     | 3.0    |
| g_burst_mv (mixer_conv)            | 50 max   | 13.9  | 16.5    | 17.5   | 4.9     | 6.8    |
| idd_ua (mixer_conv)                |          | 186.3 | 203.1   | 233.8  | 143.3   | 172.8  |

The self-bias bypass adds about 0.5 fF to the input capacitance. With the same board match, the mixer without the start-up rework gave 32.7 fF, 3.98 dB and -12.5 dB at tt (rf_input and rf_noise, schematic), against 33.1 fF, 4.02 dB and -12.5 dB here.

## 6 Open problems

The IF output is 3.1 to 5.3 mV peak against the 8 to 12 mV of the gain plan. The gain stage gives 5 to 7 dB at 2.44 GHz, because more gain with the same Cgd lowers the input resistance below what the match needs. The transconductor reaches about -15 dB from its gate with 150 ohm loads. A higher IF load or more stack current would close the gap, and both change the plan's noise and current budgets.

The mixer draws 186 uA at tt against a 160 uA budget, of which about 25 uA feed the replica, the local P bias and the servo. The stack current spreads from 125 to 201 uA over the corners.

mix_start is the only mixer bench with a mismatch run.

The servo's input offset under mismatch is far above the 20 mV start-up band. With ten fixed-seed samples, mix_start left node g 46 to 182 mV from vg_ref at ss_hot and 31 to 189 mV at ss_cold (schematic), with both start-up phases over and the aid off, so the mismatch row is not met. Every current mismatch between the servo's two 2.5 uA tails or its two load devices flows through the 1 Mohm degeneration, and a few percent of 2.5 uA across half of 1 Mohm is tens of millivolts. The offset also bears on g_at_ref, whose row has no mismatch run. Running the pair from 0.5 uA tails with much larger tail and load devices brought the spread at ss_hot to 3 to 23 mV, but in that trial the power-up phase needed extra tail current whose switch-off moved node g by about 30 mV, so it was not kept. Lowering the degeneration and reducing the servo gain at the mirror NMOS instead has not been tried.
