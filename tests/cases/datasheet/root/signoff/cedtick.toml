[[spec]]
name = "pd_stretch"
figure = "stretch.stretch_us"
min = 2
unit = "us"
about = "stretch"

[[spec]]
name = "glitch_ready"
figure = "wake.glitch_ready_us"
max = 200
unit = "us"
about = "ready after a glitch"

[[spec]]
name = "period_jitter"
figure = "noise.jitter_ns"
max = 100
unit = "ns"
stretch = true
corners = ["tt"]
reason = "estimate"
about = "period jitter estimate"

[[spec]]
name = "current_spread"
figure = "current_mismatch.iout_na"
samples = 4
statistic = "sigma/mean"
max = 0.015
corners = ["tt"]
reason = "area"
about = "spread"
