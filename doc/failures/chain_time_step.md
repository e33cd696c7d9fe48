# Chain time step

A 40 ps time-step cap with the KLU solver ran the chain at tt 26% faster (619 s against 841 s for the receiver transient), but it moved the figures. The -55 dBm chain gave three bit errors (mask 22) where the 20 ps run gave none, and the largest data delay at -50 dBm fell from 94.5 ns to 69.1 ns. Ten points a carrier period are too few for the gain stage and mixer, so the detected envelope changes with the step. The chain keeps its 20 ps cap.

Shown by `signoff sim signoff/limenrx.toml chain --corner tt` on both decks (schematic), with the pattern starting at 1000 ns.
