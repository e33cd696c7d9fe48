# Current-reused mixer

## 1 Design

The mixer follows the current-reused mixer of "An ultra-low-power RF transceiver for WBANs in medical applications" (Zhang, Kuang and Wu, Journal of Semiconductors, 2011), section 3.1.1. A complementary RF gain stage sits above node g and a single-balanced mixer below it, so both share one stack current of about 160 uA at tt.

RF enters through a 1.25 pF MIM DC block, which keeps the board's series inductor from pulling the gain NMOS gate to ground. The gain NMOS has its source and body on node g and is self-biased through a 150 kohm res_high_po from the output. The gain PMOS takes RF through its own 0.29 pF MIM capacitor and its gate bias through 23 kohm from the servo. A 2.7 kohm load, AC-coupled to node g, keeps the output within about 50 degrees of the inverted input. Without it the output lags by about 67 degrees and Cgd turns into an input conductance that halves the input resistance. The gain stage input then stays near 11 kohm, which the Q 15 board match needs.

Node g is decoupled by 20 pF and held at vg_ref by a servo. Its degenerated PMOS pair drives an NMOS that sets the current of a diode-connected PMOS, which the gain PMOS mirrors. The servo therefore sets the PMOS current, and any mirror error or rectified signal current moves the PMOS gate rather than node g. A 20 pF capacitor at the OTA output makes the servo cross between 70 and 150 kHz, below the self-bias loop.

Below node g, two 150 ohm res_high_po loads, each shunted by 4.2 pF, feed two W=5 um LO switches. The RF transconductor has 28 fingers of 0.84 um and is biased from a one-finger replica carrying 10 uA from a local mirror of nb_mix. RF reaches it from the gain stage output through 0.39 pF.

A start-up aid in the servo brings node g to vg_ref after the supply ramps up. While a half-size copy of the mirror NMOS carries less than 1.9 uA, a follower charges the servo capacitor from the supply, which takes ya to about 75% of the least final mirror current within 0.3 us. A 3.2 pF timer, charged by about 0.3 uA from the local P bias, holds the servo in a fast mode for the first few microseconds. In that mode a PMOS bypasses the 1 Mohm degeneration and the 20 pF capacitor sees ya through 7.5 kohm, which gives the zero that keeps the faster servo from ringing. Once the timer reaches vdd, the bypass is off and a wide NMOS shorts the 7.5 kohm resistor, so the servo at the operating point is the one described above. The aid adds about 2 uA of supply current (mixer_conv at tt, schematic).

## 2 Ports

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

## 3 Operating point

The stack voltages at ss_cold are given below (rf_noise at ss_cold in the last whole signoff run, schematic, bias block in place, LO static with both switches on).

| Node                                 | Voltage |
|--------------------------------------|---------|
| vdd                                  | 1.620 V |
| gain stage output (PMOS drain)       | 1.232 V |
| PMOS gate                            | 0.448 V |
| node g                               | 0.333 V |
| if_p                                 | 0.317 V |
| switch source (transconductor drain) | 0.294 V |

## 4 Results

The figures below come from the whole `signoff run` of the receiver configuration in a clean clone (schematic), with the bias block in place and the IF amplifier and detector loading if_p and if_n. IF and RF levels are for -50 dBm available at the 50 ohm port. The conversion gain is the differential IF amplitude at 25 MHz over the amplitude at the gain stage input.

| Figure (bench)                     | Limit    | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|------------------------------------|----------|-------|---------|--------|---------|--------|
| nf_db (rf_noise)                   | 10 max   | 2.49  | 2.35    | 2.33   | 2.66    | 2.66   |
| gain_id_ua (rf_noise)              | 100 min  | 160.0 | 178.2   | 208.7  | 117.0   | 145.4  |
| g_error_mv (rf_noise)              | 50 max   | 0.8   | 0.9     | 3.2    | 6.4     | 4.9    |
| phase_margin_deg (rf_stb)          | 45 min   | 116.6 | 79.3    | 105.0  | 129.9   | 130.0  |
| ugf_mhz (rf_stb)                   |          | 0.237 | 0.274   | 0.130  | 0.257   | 0.273  |
| phase_margin_deg (g_loop)          | 45 min   | 77.7  | 60.1    | 76.8   | 81.8    | 82.3   |
| ugf_mhz (g_loop)                   |          | 0.084 | 0.168   | 0.075  | 0.082   | 0.076  |
| cin_ff (rf_input)                  | 80 max   | 32.7  | 33.7    | 33.9   | 31.8    | 31.7   |
| rin_kohm (rf_input)                |          | 10.8  | 10.0    | 10.5   | 12.1    | 12.1   |
| s11_db (rf_input)                  | -10 max  | -31.6 | -18.7   | -18.3  | -22.8   | -22.1  |
| vin_mv_peak (mixer_conv)           |          | 15.9  | 15.5    | 15.8   | 16.5    | 16.5   |
| rf_gain_db (mixer_conv)            |          | 7.0   | 7.2     | 6.4    | 5.9     | 6.0    |
| if_mv_peak (mixer_conv)            |          | 6.1   | 6.6     | 6.8    | 4.0     | 4.5    |
| conv_gain_db (mixer_conv)          |          | -8.3  | -7.4    | -7.3   | -12.3   | -11.4  |
| lo_leak_mv (mixer_conv)            |          | 2.9   | 2.6     | 3.2    | 2.4     | 3.0    |
| g_burst_mv (mixer_conv)            | 50 max   | 21.8  | 24.8    | 23.1   | 11.4    | 12.9   |
| idd_ua (mixer_conv)                |          | 187.2 | 203.7   | 234.3  | 144.3   | 173.6  |

The start-up figures below come from mix_start (schematic), which ramps the supply and the 10 uA bias current from 0 V in 100 ns with the bias block in place. The settling time counts from the supply reaching 90% until node g stays within 20 mV of vg_ref.

| Figure (mix_start)                      | Limit    | tt    | ss_cold | ss_hot | ff_cold | ff_hot |
|-----------------------------------------|----------|-------|---------|--------|---------|--------|
| g_ready_ns                              | 1000 max | 936   | 927     | 979    | 781     | 767    |
| g_late_mv (largest error after 1.09 us) | 20 max   | 17.8  | 13.9    | 16.6   | 4.9     | 3.1    |

## 5 Open problems

The IF output is 4.4 to 6.7 mV peak against the 8 to 12 mV of the gain plan. The gain stage gives 6 to 7 dB at 2.44 GHz, because more gain with the same Cgd lowers the input resistance below what the match needs. The transconductor reaches about -15 dB from its gate with 150 ohm loads. A higher IF load or more stack current would close the gap, and both change the plan's noise and current budgets.

The mixer draws 185 uA at tt against a 160 uA budget, of which about 25 uA feed the replica, the local P bias and the servo. The stack current spreads from 125 to 201 uA over the corners.

The mixer benches have no mismatch run of their own.

The start-up margin is small. Node g settles 21 ns inside the limit at ss_hot. In mix_start runs with altered sizes, a 25% shorter series resistor moved the settling time at tt by 0.46 us, and a 15% higher follower threshold left the aid on at ff_cold until 1.9 us. The servo's fast mode crosses between 0.78 and 1.31 MHz with only 18 to 34 degrees of phase margin (g_loop with the fast mode held on, lowest at ss_cold), so node g rings once before it settles. The aid stops at a fixed mirror current, while the final current spreads from 4.9 to 8.7 uA over the corners, which leaves the fast mode a gap of 40 to 70 mV on ya. The timer capacitor discharges only through the junctions, so a short supply dip does not re-arm the fast mode. With five mismatch samples, mix_start gave 863 to 945 ns at tt but 1012 to 1573 ns at ss_hot (schematic), so the start-up row is not met under mismatch. Part of the cause is the servo's own offset, since rf_noise at tt gives g_error_mv of 9 to 44 mV over five mismatch samples, the same with and without the aid.
