# ----------------------------------------------------------------------
# datasheet_config.toml  Configuration of the datasheet table test
# ----------------------------------------------------------------------

include = "tests/cases/datasheet_limits.toml"

[[bench]]
name    = "lock"
command = "python3 -m prescaler.lock"

[[bench]]
name    = "calibration"
command = "python3 -m prescaler.calibration"

[[bench]]
name = "bias"
deck = "bench/replica_bias.spice"

[[spec]]
name   = "replica_swing"
about  = "Swing held by the replica bias, 400 mV within 15%"
figure = "bias.swing_mv"
min    = 340
max    = 460
unit   = "mV"
