# Verilator seeds in the model records

Verilator 5.046 keeps a `$dist_normal` seed that no other statement reads in a temporary and never writes it back. Two instances of a module that draws `$dist_normal(seed, 0, 1000000)` on every clock edge, seeded 1 and 2, returned 446096 on every edge in both, where Icarus gave two different sequences. In the receiver model this turned the front-end and IF amplifier noise into a fixed offset. The first BER record then went from no error to every '1' lost within 0.2 dB at tt, and at -58.3 dBm it missed 904 of 2000 bits where Icarus missed 121.

Built with `--public-flat-rw`, Verilator keeps every seed in its own variable, its draws match Icarus, and the same point missed 112 bits. The records use that flag, and `tests/test_records.py` compares the two simulators' draws.

Shown by `scripts/model_records.py simulators` at tt before and after the flag (model).
