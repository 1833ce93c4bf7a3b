kind = "models"
kit = "sky130"

[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_rc_high"
process = "ff"
vdd = 1.98
temp = 105
res = "high"
cap = "high"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "step"
deck = "benches/step.sp"
