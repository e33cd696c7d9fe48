# Model bin failure for a two-finger nfet

An nfet_01v8 with w = 4, l = 1 and nf = 2 stops every analysis with "Dsub is negative" from the BSIM4 parameter check, because the bin that the kit selects for it holds a bad parameter. The same device with nf = 1, and w = 8 with nf = 2 or 4, pass. The tail devices of stages 1 to 4 are therefore single fingers.

Shown by the first operating point of the IF amplifier at tt (schematic).
