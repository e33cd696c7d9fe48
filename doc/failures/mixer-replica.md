# Mixer stack current under mismatch

The transconductor XMt copied a single replica finger XMr (0.84 um by 0.15 um). With ten fixed-seed mismatch samples at ff_cold the gain NMOS current spread from 70 to 152 uA (rf_noise), against at least 100 uA for gain_nmos_on, and two of three chain samples at ss_cold decoded no '1' with the supply current about 90 uA low (make chain_mismatch). The replica's threshold mismatch sets the whole stack current, and a minimum-length finger has the largest.

The replica is now eight fingers at eight times the current, so each finger keeps its operating point. The spread is 111 to 159 uA at ff_cold and 112 to 157 uA at ss_cold (rf_noise, ten samples, schematic). The multi-finger replica also matches the 28-finger transconductor's diffusion stress better than one finger did, so the nominal stack current moved from 116 to 145 uA at ff_cold and from 178 to 144 uA at ss_cold. The bias branch costs 70 uA more.
