[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 1.2
max = 2.0
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 50
unit = "deg"

[[spec]]
name = "ref_spur_mismatch"
figure = "spur.ref_spur_dbc"
max = -42
unit = "dBc"
samples = 10

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.0
unit = "ps"
