[[spec]]
name = "freq_trimmed"
figure = "trim.freq_error_pct"
min = -1
max = 1
unit = "%"
about = "frequency error"
at = {temp = 27, vdd = 1.2}

[[spec]]
name = "supply_sensitivity"
figure = "trim.supply_pct"
max = 1
unit = "%"
about = "supply"
at = {temp = 27, vdd = 1.2}

[[spec]]
name = "temp_drift"
figure = "trim.drift_pct"
max = 15
unit = "%"
about = "drift"
at = {temp = 27, vdd = 1.2}

[[spec]]
name = "run_power"
figure = "trim.power_uw"
max = 0.6
unit = "uW"
about = "power"
at = {temp = 27, vdd = 1.2}
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "pd_current"
figure = "pd.ipd_na"
max = 5
unit = "nA"
about = "power-down current"
at = {temp = 70, vdd = 1.32}

[[spec]]
name = "pd_current_stretch"
figure = "pd.ipd_na"
max = 1
unit = "nA"
stretch = true
about = "power-down current at 27 C"
at = {temp = 27, vdd = 1.32}

[[spec]]
name = "sequencer_leakage"
figure = "pd.seq_leak_na"
unit = "nA"
stretch = true
about = "sequencer leakage"
at = {temp = 70, vdd = 1.32}

[[spec]]
name = "wake_ready"
figure = "wake.ready_us"
max = 200
unit = "us"
about = "enable to ready"

[[spec]]
name = "wake_settle"
figure = "wake.settle_pct"
max = 1
unit = "%"
about = "settling"

[[spec]]
name = "function_typical"
figure = "wake.clk_error_pct"
min = -1
max = 1
unit = "%"
about = "gated output frequency"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "function_corners"
figure = "wake.clk_periods"
min = 8
unit = "periods"
about = "clean periods"

[[spec]]
name = "duty_cycle"
figure = "osc.duty_pct"
min = 45
max = 55
unit = "%"
about = "duty"
samples = 4

[[spec]]
name = "bias_loop_pm"
figure = "loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin"

[[spec]]
name = "bias_startup"
figure = "startup.settle_us"
max = 100
unit = "us"
about = "start-up"

[[spec]]
name = "model_agreement"
figure = "model.period_error_pct"
min = -2
max = 2
unit = "%"
about = "model against transistors"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
about = "bench around the model"
corners = ["tt"]
reason = "no corner"
