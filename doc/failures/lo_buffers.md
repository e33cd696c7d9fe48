# LO buffers lost their swing under mismatch

The first inverter of each LO tap was minimum size (nfet 0.42/0.15 um, pfet 0.84/0.15 um) and drove a second stage of 1.5/3 um, a fanout of about 3.6. In the kit's model that nfet has a threshold sigma of 55 mV. Its slow output edge turned a trip shift into a duty and level error, and under fixed-seed mismatch at ss_cold lo_n topped at 0.94 V and lo_p at 0.67 V of 1.62 V, both mixer switches were off for 37 to 52% of the period, and the receiver decoded no '1' (`make chain_mismatch`, samples 1 and 3, IF amplifier extracted, other blocks schematic). In another sample lo_clk topped at 1.15 V and the prescaler stopped at code 384, which the chain's search on the receiver deck then showed (failure note on the prescaler that stops). Even with nominal devices lo_p reached only 1.43 V, with a duty of 44.6%, at ss_cold, code 511. Doubling the first stage restored the swing, but its gate load slowed the ring by 4.6% at ss_cold.

Each tap now has four inverters that taper by about 1.6 to 1.8 a stage (first stage nfet 0.56 um, pfet 0.84 um, last stage 2.2/4.4 um on lo_p and lo_n and 1.5/3 um on lo_clk), so every node switches in a small part of the period and each stage's trip shift moves the duty by little. The spare tap repeats the lo_clk tap's first two stages, so both phases of ring stage 1 see the same load. With nominal devices the duty is 50.5 to 52.5% on every tap and lo_p tops at 1.69 V at ss_cold. Under 10 fixed-seed samples of a scratch swing deck the duty stayed within 44.9 to 55.0% at ss_cold and 49.2 to 54.2% at ff_cold, and both mixer switches were off together for at most 2.6% of the period (design review of the LO buffer change). The loaded ring runs 0.6 to 0.9% slower at a fixed code, and code 511 still reaches 2469 MHz at ss_cold and 2539 MHz at ss_hot (lo_sweep, schematic). The buffers draw about 270 uA more at tt, and lo_p and lo_n overshoot the rails by up to 70 mV.
