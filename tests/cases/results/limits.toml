[[spec]]
name = "margin"
about = "Phase margin"
figure = "loop.pm_deg"
unit = "deg"
min = 45

[[spec]]
name = "ripple"
about = "Ripple rejection (stretch)"
figure = "ac.rej_db"
unit = "dB"
min = 20
stretch = true

[[spec]]
name = "spread"
about = "Node spread"
figure = "tran.span_v"
unit = "V"
max = 3.6

[[spec]]
name = "model"
about = "Model agreement"
figure = "model.error_pct"
min = 0
max = 15
