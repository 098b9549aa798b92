import numpy as np
import pytest

from tools.core import TARGET_HZ, best_code, measure, predict, Oscillation
from tools.wake import judge
from tools.waveform import WaveformError

VDD = 1.2
PERIOD = 1.0 / TARGET_HZ


def square(time, start, period, high=VDD):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < period / 2), high, 0.0)


def macro_table(first="c1", ready_rise=4, period=PERIOD):
    time = np.arange(0.0, 480e-6, 20e-9)
    enable_at, pd_fall, first_rise = 10e-6, 10.2e-6, 40e-6
    en = np.where(time >= enable_at, VDD, 0.0)
    pd = np.where(time >= pd_fall, 0.0, VDD)
    osc = square(time, first_rise, period)
    ramp = np.clip((time - pd_fall) / (first_rise - 1e-6 - pd_fall) * 0.4, 0, 0.45)
    early, late = ramp, np.zeros_like(time)
    c1, c2 = (early, late) if first == "c1" else (late, early)
    ready_at = first_rise + (ready_rise - 1) * period + 1e-9
    ready = np.where(time >= ready_at, VDD, 0.0)
    gate = time >= ready_at + period / 2
    clk = np.where(gate, osc, 0.0)
    return {"time": time, "v(en)": en, "v(ready)": ready, "v(xmacro.pd)": pd, "v(xmacro.osc)": osc,
            "v(xmacro.xcore.xtiming.c1)": c1, "v(xmacro.xcore.xtiming.c2)": c2, "v(clk_out)": clk,
            "v(vref)": np.where((time > pd_fall) & (time < pd_fall + 1e-6), 0.45, 0.4),
            "i(vrefs)": np.where((time > pd_fall) & (time < pd_fall + 1e-6), 0.5e-6, 0.0) + np.where(time > ready_at, 2e-9, 0.0)}


def test_judge_plain_wake():
    figures = judge(macro_table(), VDD, 0.4)
    assert figures["c1_first"] == 1
    assert figures["ready_us"] == pytest.approx(30 + 3 * PERIOD * 1e6, abs=0.05)
    assert figures["clk_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert figures["settle_pct"] < 0.2
    assert figures["clk_periods"] >= 8
    assert figures["vref_wake_pc"] == pytest.approx(0.5, rel=0.05)
    assert figures["vref_kick_mv"] == pytest.approx(50, rel=1e-6)
    assert figures["vref_run_na"] == pytest.approx(2, rel=1e-3)


def test_judge_flags_c2_first():
    assert judge(macro_table(first="c2"), VDD, 0.4)["c1_first"] == 0


def test_judge_frequency_error_sign():
    figures = judge(macro_table(period=PERIOD * 1.01), VDD, 0.4)
    assert figures["clk_error_pct"] == pytest.approx(-0.990, abs=0.01)


def test_judge_needs_ready():
    table = macro_table()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        judge(table, VDD, 0.4)


def core_table(period, current):
    time = np.arange(0.0, 5.5 * period, 10e-9)
    return {"time": time, "v(osc)": square(time, 0.3 * period, period), "i(vdda)": np.full_like(time, -current)}


def test_measure_core_run():
    point = measure(core_table(30e-6, 230e-9), VDD, 56, 27)
    assert point.period == pytest.approx(30e-6, abs=20e-9)
    assert point.duty == pytest.approx(0.5, abs=1e-3)
    assert point.current == pytest.approx(230e-9, rel=1e-6)


def test_measure_needs_periods():
    with pytest.raises(WaveformError):
        measure(core_table(30e-6, 230e-9) | {"v(osc)": np.zeros(1)}, VDD, 56, 27)


def point(code, period):
    return Oscillation(code, VDD, 27, period, 0.5, 0.0, np.array([period]))


def test_fit_recovers_the_code():
    delay = 1.2e-6
    def period(code):
        return 2 * (14.06e-6 * 151 / (95 + code) + delay)
    runs = [point(40, period(40)), point(80, period(80))]
    assert predict(runs, 60) == pytest.approx(period(60), rel=1e-9)
    wanted = best_code(runs)
    errors = {code: abs(1 / period(code) / TARGET_HZ - 1) for code in range(128)}
    assert wanted == min(errors, key=errors.get)
    assert best_code(list(reversed(runs))) == wanted
