# ==============================================================================
# datasheet.limits.toml   locked rows of the datasheet table's test case
# ==============================================================================

[[spec]]
name   = "if_gain"
figure = "ifamp_ac.gain_min_db"
min    = 40
unit   = "dB"
about  = "least differential gain of the IF amplifier from 5 to 50 MHz (extracted)"

[[spec]]
name   = "prescaler_divide"
figure = "prescaler.ratio"
min    = 15.9
max    = 16.1
at     = {fin_ghz = [2.2, 2.3]}
about  = "prescaler input to output period ratio (schematic)"

[[spec]]
name    = "if_offset"
figure  = "ifamp_offset.offset_mv"
max     = 40
samples = 2
unit    = "mV"
about   = "IF amplifier output offset under mismatch"

[[spec]]
name   = "model_gain"
figure = "model.if_gain_error_db"
max    = 1
unit   = "dB"
about  = "model's IF gain less the transistors' (model)"
