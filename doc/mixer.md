# Current-reused mixer

## 1 Design

The mixer follows the current-reused mixer of "An ultra-low-power RF transceiver for WBANs in medical applications" (Zhang, Kuang and Wu, Journal of Semiconductors, 2011), section 3.1.1. A complementary RF gain stage sits above node g and a single-balanced mixer below it, so both share one stack current of about 160 uA at tt.

RF enters through a 1.25 pF MIM DC block, which keeps the board's series inductor from pulling the gain NMOS gate to ground. The gain NMOS has its source and body on node g and is self-biased through a 150 kohm res_high_po from the output. The gain PMOS takes RF through its own 0.29 pF MIM capacitor and its gate bias through 23 kohm from the servo. A 2.7 kohm load, AC-coupled to node g, keeps the output within about 50 degrees of the inverted input. Without it the output lags by about 67 degrees and Cgd turns into an input conductance that halves the input resistance. The gain stage input then stays near 11 kohm, which the Q 15 board match needs.

Node g is decoupled by 20 pF and held at vg_ref by a servo. Its PMOS pair (W=16 um, L=1 um) has no degeneration and runs in weak inversion from one shared tail, with a W=4 um, L=4 um NMOS mirror as load. It drives an NMOS that sets the current of a diode-connected PMOS, which the gain PMOS mirrors. The servo therefore sets the PMOS current, and any mirror error or rectified signal current moves the PMOS gate rather than node g. The loop gain is set by the tail current, 0.24 uA in the final loop at tt. A 20 pF capacitor in series with 7.5 kohm at the OTA output makes the servo cross between 68 and 105 kHz (g_loop), below the self-bias loop. The series resistor puts a zero near 1 MHz, which matters only while the servo runs faster during start-up (section 2).

With a shared tail, a tail mismatch is common to both sides and gives no offset. A load mismatch is referred to the input by the ratio of load to pair transconductance, which is near one in weak inversion, so the offset stays at the threshold mismatch of the pair and load devices. A 1 pF MIM capacitor on vg_ref inside the servo holds the step that the pair puts on vg_ref when the power-up tail turns off.

Below node g, two 150 ohm res_high_po loads, each shunted by 4.2 pF, feed two W=5 um LO switches. The RF transconductor has 28 fingers of 0.84 um and is biased from an eight-finger replica carrying 80 uA from a local mirror of nb_mix, so the replica's mismatch, which sets the whole stack current, stays small. RF reaches it from the gain stage output through 0.39 pF.

## 2 Start-up

After a supply ramp the servo's hold capacitor is discharged, the gain stage carries no current and node g sits at 0 V. A start-up aid and two timed phases of the servo bring node g to vg_ref.

The aid charges the hold capacitor from the supply through an NMOS follower while a half-size copy of the mirror NMOS, driven from the capacitor side, carries less than a 1.75 uA reference. The reference lies 12 to 22 % below the least final current of the copy (ff_cold), so the aid is off at the operating point of every corner. Once the aid has stopped, a third device adds to the copy, which keeps the aid off while the servo pulls back an overshoot.

In the power-up phase a 0.8 pF capacitor charges from about 0.5 uA of the local P bias, and two inverters square it into the signal fast. While fast is low, one PMOS ties the gain NMOS gate to the stage output across the 150 kohm self-bias resistor, and another adds about 7 uA to the servo tail. The gate then no longer charges through 150 kohm and the 1.25 pF DC block, which removes the plant's slow pole near 0.6 MHz, and the servo pair runs at full gain. No DC current flows in the self-bias resistor, so the operating point does not move when the phase ends. The bypass opens within nanoseconds of fast rising. The power-up tail is switched through 100 kohm and 0.4 pF and fades over about 80 ns, which lowers the step on node g. The overlap is short against the period of the power-up loop, whose crossover lies between 1.3 and 2.1 MHz.

In the settling phase a PMOS keeps a 0.5 uA settling tail connected until a 2 pF timer, charged by about 0.3 uA, nears half the supply. The servo is then two to three times faster than its final loop while the IF amplifier's input couplings charge from vcm and draw on node g. The timer turns the settling tail off gradually. Both capacitors discharge only through junctions, so a short supply dip does not re-arm either phase.

The servo configurations are listed below with the phase value that g_loop_fast uses to hold each of them. Tail currents are for tt.

| Configuration  | phase  | prime | timer             | Servo tail              | Self-bias resistor | Ends (mix_start)                    |
|----------------|--------|-------|-------------------|-------------------------|--------------------|-------------------------------------|
| Power-up       | 0      | 0     | 0                 | 7.6 uA                  | bypassed           | fast rises, 1.2 to 1.6 us           |
| Settling       | 1      | vdd   | 0                 | 0.74 uA                 | in place           | timer at 70 % of vdd, 6.1 to 9.0 us |
| Handover       | 2 to 5 | vdd   | 30 to 60 % of vdd | 0.74 uA falling to 0.24 | in place           |                                     |
| Final (g_loop) |        | vdd   | vdd               | 0.24 uA                 | in place           |                                     |

The start-up figures are given below (signoff sim of each bench at each corner, schematic). mix_start ramps the supply and the 10 uA bias current from 0 V in 100 ns with the bias block in place and the IF amplifier as load, and runs for 12 us. startup ramps the whole receiver in the same way and ends at 1 us. Ready times count from the supply reaching 90 % until node g stays within 20 mV of vg_ref. g_late_mv is the largest distance from vg_ref between 800 ns after the supply reached 90 % and the end of the record, which lies after both phases have ended.

| Figure (bench)                          | Limit    | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|-----------------------------------------|----------|-------|---------|--------|---------|--------|
| ready_ns (startup)                      | 800 max  | 228.8 | 494.9   | 560.0  | 301.6   | 254.1  |
| g_ready_ns (mix_start)                  | 800 max  | 244.5 | 502.4   | 561.0  | 296.6   | 266.4  |
| g_late_mv (mix_start)                   | 20 max   | 12.5  | 10.7    | 10.6   | 13.1    | 14.2   |
| g_end_mv (mix_start)                    |          | 1.9   | 2.0     | 2.7    | 1.5     | 1.9    |
| power_up_end_us (mix_start)             |          | 1.42  | 1.59    | 1.64   | 1.23    | 1.26   |
| settling_end_us (mix_start)             |          | 7.20  | 7.57    | 8.99   | 6.13    | 6.65   |
| phase_margin_deg, phase 0 (g_loop_fast) | 45 min   | 53.9  | 51.6    | 59.8   | 56.7    | 59.7   |
| ugf_mhz, phase 0 (g_loop_fast)          |          | 1.88  | 1.68    | 1.31   | 2.08    | 1.76   |
| phase_margin_deg, phase 1 (g_loop_fast) | 45 min   | 63.3  | 58.6    | 69.2   | 69.7    | 71.6   |
| ugf_mhz, phase 1 (g_loop_fast)          |          | 0.293 | 0.275   | 0.182  | 0.306   | 0.259  |
| phase_margin_deg, phase 2 (g_loop_fast) | 45 min   | 63.3  | 58.7    | 69.3   | 69.7    | 71.6   |
| phase_margin_deg, phase 3 (g_loop_fast) | 45 min   | 63.4  | 60.3    | 69.3   | 69.8    | 71.6   |
| phase_margin_deg, phase 4 (g_loop_fast) | 45 min   | 64.0  | 68.4    | 70.4   | 69.9    | 71.6   |
| phase_margin_deg, phase 5 (g_loop_fast) | 45 min   | 69.0  | 75.0    | 74.8   | 71.5    | 71.8   |
| phase_margin_deg (g_loop)               | 45 min   | 78.1  | 76.4    | 80.7   | 81.1    | 81.3   |

The figures under mismatch are given below (signoff sim with ten fixed-seed samples at each corner, schematic). g_end_mv is the distance of node g from vg_ref at the end of the mix_start record, after both phases, and g_error_mv is the same distance at the rf_noise operating point with the board match in place.

| Figure (bench)          | Limit    | ss_cold        | ss_hot         |
|-------------------------|----------|----------------|----------------|
| g_ready_ns (mix_start)  | 800 max  | 205.8 to 610.1 | 362.4 to 714.4 |
| g_late_mv (mix_start)   |          | 10.2 to 15.2   | 10.0 to 16.1   |
| g_end_mv (mix_start)    |          | 0.2 to 6.8     | 0.0 to 7.2     |
| g_error_mv (rf_noise)   | 50 max   | 0.4 to 6.7     | 0.3 to 6.6     |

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

The stack voltages at ss_cold are given below (signoff sim of rf_noise at ss_cold, schematic, bias block in place, LO static with both switches on).

| Node                                 | Voltage |
|--------------------------------------|---------|
| vdd                                  | 1.620 V |
| gain stage output (PMOS drain)       | 1.231 V |
| PMOS gate                            | 0.449 V |
| node g                               | 0.331 V |
| if_p                                 | 0.316 V |
| switch source (transconductor drain) | 0.293 V |

## 5 Results

The figures below come from `signoff sim` of each bench at each corner (schematic), with the bias block in place and the IF amplifier and detector loading if_p and if_n. The board match carries the loss of real parts. IF and RF levels are for -50 dBm available at the 50 ohm port. The conversion gain is the differential IF amplitude at 25 MHz over the amplitude at the gain stage input.

| Figure (bench)                     | Limit    | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|------------------------------------|----------|-------|---------|--------|---------|--------|
| nf_db (rf_noise)                   | 10 max   | 4.07  | 3.73    | 4.33   | 3.98    | 4.60   |
| gain_id_ua (rf_noise)              | 100 min  | 159.5 | 178.1   | 208.8  | 115.6   | 144.3  |
| g_error_mv (rf_noise)              | 50 max   | 1.9   | 1.9     | 2.2    | 1.5     | 1.8    |
| phase_margin_deg (rf_stb)          | 45 min   | 111.9 | 105.2   | 112.1  | 125.9   | 124.4  |
| ugf_mhz (rf_stb)                   |          | 0.311 | 0.233   | 0.127  | 0.357   | 0.364  |
| phase_margin_deg (g_loop)          | 45 min   | 78.1  | 76.4    | 80.7   | 81.1    | 81.3   |
| ugf_mhz (g_loop)                   |          | 0.105 | 0.098   | 0.068  | 0.104   | 0.097  |
| cin_ff (rf_input)                  | 80 max   | 33.1  | 34.3    | 34.4   | 32.1    | 32.1   |
| rin_kohm (rf_input)                |          | 10.9  | 10.1    | 10.6   | 12.2    | 12.2   |
| s11_db (rf_input)                  | -10 max  | -12.5 | -11.3   | -11.6  | -13.7   | -13.7  |
| vin_mv_peak (mixer_conv)           |          | 12.7  | 12.4    | 12.6   | 13.0    | 13.1   |
| rf_gain_db (mixer_conv)            |          | 6.5   | 6.7     | 5.9    | 5.4     | 5.4    |
| if_mv_peak (mixer_conv)            |          | 4.7   | 5.1     | 5.3    | 3.0     | 3.4    |
| conv_gain_db (mixer_conv)          |          | -8.6  | -7.7    | -7.6   | -12.7   | -11.8  |
| lo_leak_mv (mixer_conv)            |          | 2.9   | 2.6     | 3.2    | 2.4     | 3.0    |
| g_burst_mv (mixer_conv)            | 50 max   | 16.6  | 20.0    | 17.4   | 12.7    | 13.6   |
| idd_ua (mixer_conv)                |          | 180.9 | 198.2   | 229.2  | 136.5   | 165.9  |

The nf_db row comes from rf_noise at commit e3f9e73 at the five corners (`signoff sim signoff/limenrx.toml rf_noise`, eight-finger replica, IF amplifier extracted, other blocks schematic), which refers the port's noise to a 290 K source. The other rows were run with a one-finger replica. With the eight-finger replica the same benches at the five corners give a gain NMOS current of 144 to 176 uA, S11 of -11.9 to -13.4 dB, g_burst of 15.0 to 18.3 mV, servo margins of 50.8 degrees or more in every configuration, start-up within 476 ns and node g ready within 489 ns (rf_noise, rf_input, mixer_conv, g_loop, g_loop_fast, startup and mix_start, schematic), and the whole receiver's figures are in the README's results table.

The self-bias bypass adds about 0.5 fF to the input capacitance. With the same board match, the mixer without the start-up rework gave 32.7 fF and -12.5 dB at tt (rf_input, schematic), against 33.1 fF and -12.5 dB here, and rf_noise gave the same noise figure for both to two decimals.

## 6 Open problems

The IF output is 3.1 to 5.3 mV peak against the 8 to 12 mV of the gain plan. The gain stage gives 5 to 7 dB at 2.44 GHz, because more gain with the same Cgd lowers the input resistance below what the match needs. The transconductor reaches about -15 dB from its gate with 150 ohm loads. A higher IF load or more stack current would close the gap, and both change the plan's noise and current budgets.

The mixer draws 241 uA at tt (217 to 266 uA over the corners, mixer_conv in the CI run, schematic) against a 160 uA budget, of which about 90 uA feed the replica, the local P bias and the servo.

mix_start and rf_noise are the mixer benches with a mismatch run (section 2). The whole-receiver chain under mismatch (make chain_mismatch, three samples at ss_cold) decoded no '1' in two samples with the one-finger replica, and again in two samples with the eight-finger one. The operating points of those runs show the servo in its normal state (start low, yhold near 0.75 V), so the cause lies later in the transient and is not found yet.

The servo has a second stable state once the power-up phases are over. With node g near the supply and the gain stage's PMOS off, the pair drives ya and yhold to 0 V, and the start-up aid, which charges yhold only while fast is low, cannot lift it. A chain run whose operating point left both LO phases low reached that state and decoded nothing (see the failure note on the chain's balanced start). A power-up from 0 V does not reach it, but a supply dip or a stopped LO after the power-up phases might, and no bench covers either yet.
