"""Writes the small signoff run of tests/test_datasheet.py: python3 tests/cases/make_datasheet_case.py"""
import csv
import json
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent / "datasheet"
CORNERS = ("tt", "slow", "fast")

LIMITS = """\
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
"""

PROJECT = """\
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
"""

# row, where, value, unit, netlist; slow comes first in some rows so that no pick depends on the order
VALUES = [
    ("freq_trimmed", "slow temp=27 vdd=1.2", -0.087, "%", "schematic"),
    ("freq_trimmed", "tt temp=27 vdd=1.2", 0.066, "%", "schematic"),
    ("freq_trimmed", "fast temp=27 vdd=1.2", 0.0108, "%", "schematic"),
    ("supply_sensitivity", "tt temp=27 vdd=1.2", 0.0246, "%", "schematic"),
    ("supply_sensitivity", "slow temp=27 vdd=1.2", 0.0356, "%", "schematic"),
    ("supply_sensitivity", "fast temp=27 vdd=1.2", 0.0178, "%", "schematic"),
    ("temp_drift", "tt temp=27 vdd=1.2", 10.75, "%", "schematic"),
    ("temp_drift", "slow temp=27 vdd=1.2", 10.42, "%", "schematic"),
    ("temp_drift", "fast temp=27 vdd=1.2", 12.0, "%", "schematic"),
    ("run_power", "tt temp=27 vdd=1.2", 0.3641, "uW", "schematic"),
    ("pd_current", "fast temp=70 vdd=1.32", 1.671, "nA", "schematic"),
    ("pd_current", "tt temp=70 vdd=1.32", 1.281, "nA", "schematic"),
    ("pd_current", "slow temp=70 vdd=1.32", 1.341, "nA", "schematic"),
    ("pd_current_stretch", "tt temp=27 vdd=1.32", 1.152, "nA", "schematic"),
    ("pd_current_stretch", "slow temp=27 vdd=1.32", 1.042, "nA", "schematic"),
    ("pd_current_stretch", "fast temp=27 vdd=1.32", 1.176, "nA", "schematic"),
    ("sequencer_leakage", "tt temp=70 vdd=1.32", 14.66, "nA", "schematic"),
    ("sequencer_leakage", "slow temp=70 vdd=1.32", 1.964, "nA", "schematic"),
    ("sequencer_leakage", "fast temp=70 vdd=1.32", 89.13, "nA", "schematic"),
    ("wake_ready", "tt", 142.4, "us", "schematic"),
    ("wake_ready", "slow", 147.2, "us", "schematic"),
    ("wake_ready", "fast", 114.0, "us", "schematic"),
    ("wake_settle", "tt", 0.0009381, "%", "schematic"),
    ("wake_settle", "slow", 0.0002387, "%", "schematic"),
    ("wake_settle", "fast", 0.0007659, "%", "schematic"),
    ("function_typical", "tt", 0.06535, "%", "schematic"),
    ("function_corners", "tt", 11, "periods", "schematic"),
    ("function_corners", "slow", 10, "periods", "schematic"),
    ("function_corners", "fast", 13, "periods", "schematic"),
    ("duty_cycle", "tt sample 1", 49.5, "%", "schematic"),
    ("duty_cycle", "tt sample 2", 50.9, "%", "schematic"),
    ("duty_cycle", "tt sample 3", 49.2, "%", "schematic"),
    ("duty_cycle", "tt sample 4", 50.2, "%", "schematic"),
    ("bias_loop_pm", "tt", 70.63, "deg", "configured"),
    ("bias_loop_pm", "slow", 67.65, "deg", "configured"),
    ("bias_loop_pm", "fast", 71.47, "deg", "configured"),
    ("bias_startup", "tt", 34.23, "us", "schematic"),
    ("bias_startup", "slow", 65.49, "us", "schematic"),
    ("bias_startup", "fast", 27.91, "us", "schematic"),
    ("model_agreement", "tt", -0.42, "%", "model"),
    ("pd_stretch", "tt", 4.307, "us", "schematic"),
    ("pd_stretch", "slow", 6.736, "us", "schematic"),
    ("pd_stretch", "fast", 2.902, "us", "schematic"),
    ("glitch_ready", "tt", 140.0, "us", "schematic"),
    ("glitch_ready", "slow", 147.3, "us", "schematic"),
    ("glitch_ready", "fast", 113.1, "us", "schematic"),
    ("period_jitter", "tt", 44.1, "ns", "schematic"),
    ("current_spread", "tt, sigma/mean of 4 samples", 0.0095, "", "schematic"),
]

TRIM = {"tt": (58, 32.7896, [32.7977, 32.7820, 30.7978, 36.3148], (29.1237, 37.2191), 20.7926, 46.4436),
        "slow": (118, 32.7395, [32.7512, 32.7278, 31.1030, 36.0110], (24.1000, 29.5000), 15.18, 33.99),
        "fast": (7, 32.7715, [32.7800, 32.7650, 30.2100, 37.0050], (48.7000, 62.1000), 30.55, 68.01)}

WAKE = {"tt": dict(code=58, ready_us=142.428, first_osc_us=50.93, first_clk_us=172.9, vref_run_na=0.00238, vref_wake_pc=1.301,
                   vref_kick_mv=115.3, glitch_pd_min_us=4.495),
        "slow": dict(code=118, ready_us=147.2, first_osc_us=71.0, first_clk_us=178.0, vref_run_na=0.0011, vref_wake_pc=0.71,
                     vref_kick_mv=25.0, glitch_pd_min_us=6.9),
        "fast": dict(code=7, ready_us=114.0, first_osc_us=35.0, first_clk_us=144.0, vref_run_na=0.02, vref_wake_pc=1.39,
                     vref_kick_mv=271.0, glitch_pd_min_us=3.1)}

STRETCH = {"tt": 4.307, "slow": 6.736, "fast": 2.902}
PD = {"tt": (1.281, 14.66, 0.004), "slow": (1.341, 1.964, 0.002), "fast": (1.671, 89.13, 0.009)}
DUTY = (49.5, 50.9, 49.2, 50.2)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def wake_trace():
    time = np.linspace(0, 250e-6, 251)
    en = np.where(time >= 40e-6, 1.2, 0.0)
    pd = np.where(time >= 40.2e-6, 0.0, 1.2)
    period = 30.5e-6
    start = 60e-6
    phase = np.mod(time - start, period)
    running = time >= start
    c1 = np.where(running & (phase < period / 2), 0.4 * phase / (period / 2), 0.0)
    c2 = np.where(running & (phase >= period / 2), 0.4 * (phase - period / 2) / (period / 2), 0.0)
    osc = np.where(running & (phase >= period / 2), 1.2, 0.0)
    ready = np.where(time >= start + 3.5 * period, 1.2, 0.0)
    clk = np.where(time >= start + 4.5 * period, osc, 0.0)
    columns = {"time": time, "v(clk_out)": clk, "v(ready)": ready, "v(xmacro.osc)": osc, "v(xmacro.pd)": pd,
               "v(xmacro.xcore.xtiming.c1)": c1, "v(xmacro.xcore.xtiming.c2)": c2, "v(en)": en}
    lines = [" ".join(columns)] + [" ".join(f"{columns[name][index]:.6e}" for name in columns) for index in range(len(time))]
    return "\n".join(lines) + "\n"


def main():
    if HERE.exists():
        shutil.rmtree(HERE)
    root, spec = HERE / "root", HERE / "run/spec"
    write(root / "signoff/cedtick.limits.toml", LIMITS)
    write(root / "signoff/cedtick.toml", PROJECT)
    write(root / "signoff/pending", "# open items\ncedtick:spec:logic_bench  the bench around the model is not built\n")
    report = {"version": "1.6c", "name": "cedtick", "verdict": "OPEN", "not_run": [], "checks": {}}
    write(HERE / "run/report.json", json.dumps(report, indent=1) + "\n")
    spec.mkdir(parents=True, exist_ok=True)
    with open(spec / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows((row, where, f"{value:g}", unit, netlist) for row, where, value, unit, netlist in VALUES)

    for corner in CORNERS:
        code, khz, points, fits, low, high = TRIM[corner]
        conditions = [(1.08, 27), (1.32, 27), (1.2, 0), (1.2, 70)]
        lines = [f"fit code 40: {fits[0]:.4f} kHz", f"fit code 80: {fits[1]:.4f} kHz", f"check code {code}: {khz:.4f} kHz, +0.066 %"]
        lines += [f"# code {code}, {vdd:g} V, {temp:g} C: {value:.4f} kHz, duty 49.97 %" for (vdd, temp), value in zip(conditions, points)]
        lines += [f"code = {code}", f"freq_khz = {khz:.5f}", "freq_error_pct = 0.0660", "current_na = 303.421",
                  f"freq_code0_khz = {low:.4f}", f"freq_code127_khz = {high:.4f}", "cpu_s = 561.7"]
        run = spec / f"trim/{corner}_temp_27_vdd_1.2"
        write(run / "command.log", "\n".join(lines) + "\n")
        write(run / "cells.spice", "* The cells of bench trim\n* cedtick_timing, extracted by Magic\n")

        lines = ["fit code 40: 29.1235 kHz", "fit code 80: 37.2189 kHz"] + [f"{name} = {value:g}" for name, value in WAKE[corner].items()]
        write(spec / f"wake/{corner}/command.log", "\n".join(lines) + "\n")
        write(spec / f"wake/{corner}/cells.spice", "* The cells of bench wake\n* cedtick_timing, extracted by Magic\n")
        write(spec / f"stretch/{corner}/run.log", f"after_short = 4.3\nstretch_us = {STRETCH[corner]:.4f}\n")
        ipd, leak, vref = PD[corner]
        write(spec / f"pd/{corner}_temp_70_vdd_1.32/run.log", f"ipd_na = {ipd}\nseq_leak_na = {leak}\nvref_pd_na = {vref}\n")
        write(spec / f"pd/{corner}_temp_70_vdd_1.32/cells.spice", "* The cells of bench pd\n* cedtick_timing, extracted by Magic\n")
    write(spec / "wake/tt/wake.txt", wake_trace())

    noise = dict(crossing_mv=-1.456, density_nv=545.4, noise_uv=831.0, unity_mhz=2.09, gain_db=34.2, crossing_ns=31.7, jitter_ns=44.1,
                 jitter_ppm=1445.0)
    write(spec / "noise/tt/run.log", "".join(f"{name}              = {value:.9e}\n" for name, value in noise.items()))
    for sample, duty in enumerate(DUTY, start=1):
        write(spec / f"osc/tt_sample_{sample}/run.log", f"duty_pct = {duty}\nfreq_khz = 32.7\n")

    sweep = ["code,model_khz"] + [f"{code},{20.79 * (95 + code) / 95:.4f}" for code in range(128)]
    write(spec / "model/tt/model_sweep.csv", "\n".join(sweep) + "\n")
    write(spec / "model/tt/command.log", "transistor_khz_c0 = 20.8\ntransistor_khz_c64 = 34.6\ntransistor_khz_c127 = 46.4\n"
          "period_error_pct = -0.42\n")


if __name__ == "__main__":
    main()
