# Chain search runs too long per code

The first chain bench simulated each code that the search asked for over 110 ns at a 5 ps step, with the ring reading out through four lo_div periods. One code took about 2 minutes at tt (chain bench, tt, schematic), so ten codes alone used 20 minutes of the chain's budget. The code run was cut to 64 ns at a 10 ps step, reading two lo_div periods after 12 ns, which takes about 20 s and moves the frequency by 0.2% (2689 to 2684 MHz at code 256). The frequency is still read at lo_div, so the search sees the prescaler exactly as the logic does.
