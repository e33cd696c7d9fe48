| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| least differential gain of the IF amplifier from 5 to 50 MHz (extracted) | at least 40 | 42.011 | dB | ss_cold | 42.011 | 44.064 | met on the schematic |
| prescaler input to output period ratio (schematic) | at least 15.9, at most 16.1 | 16.05 |  | tt fin_ghz=2.3 | 15.98 | 16.05 | met on the schematic |
| IF amplifier output offset under mismatch | at most 40 | 12 | mV | tt sample 2 | 5 | 12 | met on the schematic |
| model's IF gain less the transistors' (model) | at most 1 |  | dB |  |  |  | not measured |
| input_cap | at most 80 | 81.5 | fF | ss_cold | 33.1 | 81.5 | missed on the schematic |
