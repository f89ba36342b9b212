[[spec]]
name = "decision"
figure = "comparator.decision_ns"
max = 60
unit = "ns"

[[spec]]
name = "holdoff"
figure = "holdoff.holdoff_ns"
min = 250
max = 400
unit = "ns"

[[spec]]
name = "offset"
figure = "offset.vos_upper_mv"
statistic = "sigma"
samples = 30
max = 0.6

[[spec]]
name = "stretch"
figure = "hold.p_idle_uw"
max = 25
stretch = true
