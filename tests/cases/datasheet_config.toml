# ==============================================================================
# datasheet_config.toml   configuration of the datasheet table's test case
# ==============================================================================

include = "datasheet.limits.toml"

[[spec]]
name   = "input_cap"
figure = "rf_input.cin_ff"
max    = 80
unit   = "fF"
