[[spec]]
name = "step_settled"
figure = "step.unsettled_edges"
max = 0

[[spec]]
name = "zero1_beyond_ugf"
figure = "ac.zero1_over_ugf"
min = 1
