# IF input noise over the limit with a small first pair

With stage 1 built like stages 2 to 4 (W = 4.5 um, L = 0.3 um, 20 uA a side), ifamp_noise gave 156 uV at tt (schematic), over the 150 uV limit. The kit model gives this pair about twice the long-channel thermal noise, and its flicker noise still equalled the thermal noise at 25 MHz. A separate stage-1 pair of W = 60 um, L = 0.5 um brought the figure to 90 uV at tt. Stage 1 now runs 33 uA a side with W = 100 um and 5.4 kohm loads, and stages 2 to 4 were cut to 15 uA a side to hold the amplifier at 240 uA.

Shown by ifamp_noise at tt (schematic). The same bench now gives 78 uV at tt and 89 uV at ss_hot (schematic).
