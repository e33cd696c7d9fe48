poly resistor noise check
* ==============================================================================
* poly_noise.sp        res_high_po thermal noise in .noise
* ==============================================================================

* A res_high_po of about 10 kohm behind a noiseless 10 kohm must show about
* 6.4 nV/rtHz at 27 C. A figure near zero means poly noise is missing from the
* amplifier's .noise as well. The poly sits at half the supply, off ground.
vbias  mid 0 {vdd/2}
vcheck check mid dc 0 ac 1
rcheck check check_mid 10k noisy=0
xcheck check_mid mid 0 sky130_fd_pr__res_high_po w=1 l=30

.control
set num_threads=1
noise v(check_mid) vcheck lin 3 24meg 26meg
setplot noise1
let poly_noise_nv = onoise_spectrum[1]*1e9
echo "poly_noise_nv = $&poly_noise_nv"
.endc
.end
