[[spec]]
name = "margin"
about = "Phase margin"
figure = "stability.pm_deg"
unit = "deg"
min = 45
samples = 2

[[spec]]
name = "offset"
about = "Readout error"
figure = "readout.error_mv"
unit = "mV"
min = -8
max = 8
samples = 30
statistic = "3sigma"

[[spec]]
name = "load"
about = "Test load"
figure = "function.load_ma"
unit = "mA"
min = 2.7
max = 3.3

[[spec]]
name = "buffer"
about = "Buffer margin"
figure = "buffer.pm_deg"
unit = "deg"
min = 45
at = { vdd = [1.6, 3.6] }

[[spec]]
name = "model"
about = "Model agreement"
figure = "model.error_pct"
unit = "%"
max = 15
