# Substrate taps too far from the stage-1 pair

The first drawn IF amplifier tapped the substrate only at the ends of each device row. Magic reported 30 LU.2 violations (N-diffusion more than 15 um from a P-tap) in the 50 um stage-1 pair row, while the KLayout deck passed. Every row now has a tap strip along its top edge, tied to the tap columns at both ends.

Shown by `signoff run signoff/ifamp.toml` (drc).
