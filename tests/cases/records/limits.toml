kind = "models"
kit = "sky130"

[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 80
unit = "dB"

[[spec]]
name = "settling_typical"
figure = "step.settle_ns"
max = 500
unit = "ns"
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 500
unit = "ns"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 4
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 30
unit = "dB"
stretch = true
