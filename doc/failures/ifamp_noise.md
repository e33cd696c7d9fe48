# IF input noise over the limit with a small first pair

With stage 1 built like stages 2 to 4 (W = 4.5 um, L = 0.3 um), ifamp_noise gave 156 uV at tt (schematic), over the 150 uV limit. The kit model gives this pair about twice the long-channel thermal noise, and its flicker noise still equalled the thermal noise at 25 MHz. Stage 1 was given its own pair of W = 60 um, L = 0.5 um near weak inversion with a 10 kohm load, and stages 2 to 5 were narrowed to hold the gain near 45 dB.

Shown by ifamp_noise at tt (schematic). The same bench now gives 90 uV at tt and 104 uV at ss_hot (schematic).
