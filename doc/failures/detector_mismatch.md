# Detector step and slicer hysteresis under mismatch

With ten fixed-seed mismatch samples, envdet_step gave a detector step of 1.90 times the slicer trip at ss_hot and 1.94 at ss_cold (sample 2, against at least 2), and a hysteresis of 9.5 mV at ff_cold (against at least 10 mV). The low step came from the constant-gm core. Its single N and P units set every IF tail current, and sample 2 ran the core about 13% low, so stage 5 limited at 0.40 V peak differential in place of 0.59 V, and the detector, whose step is not proportional to the swing, lost 40% of its step while the trip fell only 20%. The hysteresis spread came from the slicer's cross-coupled loads, which were 1.5 um by 1 um.

The core was rebuilt as four separate copies of each unit with a quarter of the resistor, which halves its current spread (nb_if sigma 10 mV to 4.7 mV at ss_cold, bias_op). A first try drew the copies as one multi-finger device, which moved the IF gain by +0.8 dB at ff_hot and -1.2 dB at ss_cold (ifamp_ac), because the kit's models give a multi-finger device other diffusion stress than the single-finger tails it feeds. The copies are therefore single-finger devices like the units they replaced, and the IF gain is back where it was to 0.01 dB. The slicer's loads became 3 um by 2 um, and their cross-coupled ratio fell from 1.1 to 1.03 to keep the hysteresis near 20 mV with the longer devices.

With both changes, envdet_step with ten samples at every corner gives a step ratio of 2.35 or more and a hysteresis of 16 to 31 mV (schematic). The cost is 60 uA in the bias core and about 16 ns more data fall delay at ss_cold (159 ns from the end of the burst, envdet_step).

# Slicer tail at crossed corners

At ss with low res_high_po and MIM (0 C, 1.62 V) the slicer's tail source kept only 0.127 V during a limiting burst, and 0.140 V at sf, 0 C, 1.62 V (envdet_step, crossings configuration), against at least 0.15 V. The constant-gm core runs its highest current with low resistors, so the threshold drop across XRTH is largest there while the slow PMOS pair needs its largest Vsg. The pair was widened from 20 um to 80 um, which moves it deeper into weak inversion and lowers its Vsg by about 45 mV. The tail now keeps 0.171 V at that crossing and 0.225 V at ss_cold (envdet_step, schematic).
