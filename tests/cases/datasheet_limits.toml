# ----------------------------------------------------------------------
# datasheet_limits.toml  Limits of the datasheet table test
# ----------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 105

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40

[[spec]]
name   = "duty"
about  = "Output duty cycle into 20 fF"
figure = "lock.duty_pct"
min    = 45
max    = 55
unit   = "%"
at     = {fin = 2.45e9, amp = 0.4}

[[spec]]
name   = "hold"
about  = "Holds lock at 2.42 and 2.48 GHz with the 2.45 GHz code"
figure = "lock.drift_deg"
max    = 10
unit   = "deg"
at     = {fin = [2.42e9, 2.48e9], fcal = 2.45e9, amp = 0.4}

[[spec]]
name    = "lock_mismatch"
about   = "Locked at 2.45 GHz over mismatch samples"
figure  = "lock.drift_deg"
max     = 10
unit    = "deg"
at      = {fin = 2.45e9, amp = 0.4}
samples = 3

[[spec]]
name   = "residual"
about  = "Residual after calibration, model driven by the logic"
figure = "calibration.residual_pct"
min    = -1.0
max    = 1.0
unit   = "%"

[[spec]]
name    = "model_agreement"
about   = "Model against transistors, locked phase shift at 2.42 GHz"
figure  = "agreement.phase_error_deg"
max     = 10
unit    = "deg"
corners = ["tt"]

[[spec]]
name    = "lock_range"
about   = "Lock at 2.352 and 2.548 GHz with the 2.45 GHz code"
figure  = "lock.drift_deg"
max     = 10
unit    = "deg"
at      = {fin = [2.352e9, 2.548e9], fcal = 2.45e9, amp = 0.4}
stretch = true
