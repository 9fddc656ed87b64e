[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vbg = 1.2}

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 125
params = {vbg = 1.2}

[[bench]]
name = "clock"
deck = "benches/clock.sp"
post = "true"

[[spec]]
name = "freq_typ"
figure = "clock.freq_mhz"
min = 7.68
max = 8.32
unit = "MHz"
corners = ["tt"]

[[spec]]
name = "pd_current"
figure = "clock.pd_ua"
max = 2
unit = "uA"
corners = ["fast"]
at = {temp = 125, vdd = 3.6}

[[spec]]
name = "function"
figure = "clock.violations"
max = 0
at = {temp = [-40, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "ready_accuracy"
figure = "clock.ready_error_pct"
max = 2
unit = "%"
about = "Largest period error after READY, against the settled frequency"
at = {temp = [-40, 125], vdd = [3.0, 3.6]}

[[spec]]
name = "freq_sigma"
figure = "spread.freq_mhz"
max = 0.015
samples = 30
statistic = "sigma/mean"

[[goal]]
figure = "freq_error_pct"
value = "1"
max = 7
