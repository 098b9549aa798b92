import numpy as np
import pytest

from tools import core
from tools.core import TARGET_HZ, best_code, measure, predict, Oscillation
from tools.sim import SimulationError
from tools.wake import glitch_figures, judge, judge_count, judge_stop, latch_node, sequencer_state
from tools.waveform import WaveformError, crossings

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


def test_measure_needs_two_whole_periods():
    table = core_table(30e-6, 230e-9)
    short = table["time"] < 0.3 * 30e-6 + 30e-6 + 1e-6
    with pytest.raises(WaveformError):
        measure({name: values[short] for name, values in table.items()}, VDD, 56, 27)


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


def fake_core(period, made):
    def run(setup, code, vdd=None, temp=None, stop=None, name=None):
        made.append((code, vdd, temp))
        return Oscillation(code, vdd or VDD, 27 if temp is None else temp, period(code), 0.5, 0.0, np.array([period(code)]))
    return run


def test_fit_code_keeps_the_runs_beside_a_close_check(monkeypatch):
    made = []
    monkeypatch.setattr(core, "run_core", fake_core(lambda code: 2 * (14.06e-6 * 151 / (95 + code) + 1.2e-6), made))
    chosen, runs, beside = core.fit_code(None, log=lambda text: None, beside=[dict(vdd=1.08), dict(temp=70.0)])
    assert [point.code for point in runs] == [40, 80, chosen.code]
    assert [(point.code, point.vdd, point.temp) for point in beside] == [(chosen.code, 1.08, 27), (chosen.code, VDD, 70.0)]
    assert len(made) == 5


def test_fit_code_redoes_the_runs_beside_a_moved_check(monkeypatch):
    # a period with curvature in the code, so the first check at code 60 misses by 2.4 % and the second goes to 57
    made = []
    monkeypatch.setattr(core, "run_core", fake_core(lambda code: 4.0e-3 / (95 + code) + 4e-6 + 3e-6 * ((code - 60) / 40.0) ** 2, made))
    chosen, runs, beside = core.fit_code(None, log=lambda text: None, beside=[dict(vdd=1.08), dict(temp=70.0)])
    assert [point.code for point in runs] == [40, 80, 60, 57]
    assert chosen.code == 57
    assert [point.code for point in beside] == [57, 57]
    assert sorted(code for code, _, _ in made) == [40, 57, 57, 57, 60, 60, 60, 80]


def glitch_table(kind="count", first="c1", ready_at=None, pulse=(1.0e-6, 1.1e-6), power_down=None, period=PERIOD):
    """Whole-macro waveforms after a 100 ns low on en, in count (a reset) or across an osc rise in run (no reset)."""
    time = np.arange(0.0, 200e-6, 20e-9)
    en = np.where((time >= pulse[0]) & (time < pulse[1]), 0.0, VDD)
    if kind == "count":
        power_down = (pulse[0] + 5e-9, 5.4e-6) if power_down is None else power_down
        first_rise = 40e-6
        ready_at = pulse[1] + 130e-6 if ready_at is None else ready_at
        ready = np.where(time >= ready_at, VDD, 0.0)
    else:
        first_rise = 15e-6
        ready_at = first_rise + 4 * period if ready_at is None else ready_at
        ready = np.where((time < first_rise + 1e-9) | (time >= ready_at), VDD, 0.0)
    pds = np.zeros_like(time)
    if power_down:
        pds[(time >= power_down[0]) & (time < power_down[1])] = VDD
    osc = square(time, first_rise, period)
    start = 0.0
    if power_down:
        start = power_down[1] + 20e-6
        osc[(time >= power_down[0]) & (time < start)] = 0.0
    rises = crossings(time, osc, VDD / 2)
    end = rises[rises > start][0] - 1e-6
    ramp = np.clip((time - start) / (end - start) * 0.4, 0, 0.45)
    early, late = ramp, np.zeros_like(time)
    c1, c2 = (early, late) if first == "c1" else (late, early)
    return {"time": time, "v(en)": en, "v(ready)": ready, "v(xmacro.osc)": osc, "v(xmacro.pd)": np.where(en > 0, 0.0, VDD),
            "v(xmacro.xcore.pds)": pds, "v(xmacro.xcore.xtiming.c1)": c1, "v(xmacro.xcore.xtiming.c2)": c2}


def test_count_glitch_resets():
    figures = judge_count(glitch_table(), VDD, 0.4)
    assert figures["ready_us"] == pytest.approx(130, abs=0.05)
    assert figures["c1_first"] == 1
    assert figures["pd_us"] == [pytest.approx(4.395, abs=0.05)]


def test_count_glitch_flags_c2_first():
    assert judge_count(glitch_table(first="c2"), VDD, 0.4)["c1_first"] == 0


def test_count_glitch_needs_a_power_down():
    table = glitch_table()
    table["v(xmacro.xcore.pds)"] = np.zeros_like(table["time"])
    with pytest.raises(WaveformError):
        judge_count(table, VDD, 0.4)


def test_count_glitch_needs_ready():
    with pytest.raises(WaveformError):
        judge_count(glitch_table(ready_at=1.0), VDD, 0.4)


def test_glitch_needs_one_en_pulse():
    table = glitch_table()
    table["v(en)"] = np.where((table["time"] > 50e-6) & (table["time"] < 51e-6), 0.0, table["v(en)"])
    with pytest.raises(WaveformError):
        judge_count(table, VDD, 0.4)


def test_stop_glitch_keeps_running():
    figures = judge_stop(glitch_table("stop", pulse=(14.95e-6, 15.05e-6)), VDD, 0.4)
    assert figures["ready_us"] == pytest.approx(15 + 4 * PERIOD * 1e6 - 15.05, abs=0.05)
    assert figures["reset"] == 0 and figures["pd_us"] == [] and figures["c1_first"] == 1


def test_stop_glitch_with_a_reset():
    table = glitch_table("stop", pulse=(14.95e-6, 15.05e-6), power_down=(30.3e-6, 33.3e-6), ready_at=190e-6)
    figures = judge_stop(table, VDD, 0.4)
    assert figures["reset"] == 1
    assert figures["pd_us"] == [pytest.approx(3.0, abs=0.05)]
    assert figures["ready_us"] == pytest.approx(190 - 15.05, abs=0.05)


def test_stop_glitch_must_hold_an_osc_rise():
    with pytest.raises(WaveformError):
        judge_stop(glitch_table("stop", pulse=(14.8e-6, 14.9e-6)), VDD, 0.4)


def test_stop_glitch_must_leave_run():
    table = glitch_table("stop", pulse=(14.95e-6, 15.05e-6))
    table["v(ready)"] = np.full_like(table["time"], VDD)
    with pytest.raises(WaveformError):
        judge_stop(table, VDD, 0.4)


def test_glitch_figures_take_the_worse_case():
    count = {"ready_us": 130.0, "c1_first": 1, "pd_us": [4.4]}
    stop = {"ready_us": 120.0, "c1_first": 0, "pd_us": [3.1], "reset": 1}
    for first, second in ((count, stop), (stop | {"c1_first": 1, "pd_us": [4.4]}, count | {"c1_first": 0, "pd_us": [3.1], "reset": 0})):
        figures = glitch_figures(first, second)
        assert figures["glitch_ready_us"] == 130.0
        assert figures["glitch_c1_first"] == 0
        assert figures["glitch_pd_min_us"] == 3.1


def test_sequencer_state_sets_each_flop(tmp_path):
    netlist = tmp_path / "seq.spice"
    netlist.write_text(".subckt cedtick_seq vddd vss rst_n en osc pd ready clk_out\n"
                       "xready_q ready osc d rst_n vddd vss sg13g2_dfrbpq_1\n"
                       "xcount_q count osc e rst_n vddd vss sg13g2_dfrbpq_1\n"
                       "xinv_y y count vddd vss sg13g2_inv_1\n.ends\n")
    lines = sequencer_state({"ready": 1, "count": 0}, netlist)
    assert "v(xmacro.xseq.xready_q.net5)={vdd} v(xmacro.xseq.xready_q.net2)=0" in lines
    assert "v(xmacro.xseq.xcount_q.net5)=0 v(xmacro.xseq.xcount_q.net2)={vdd}" in lines
    with pytest.raises(SimulationError):
        sequencer_state({"ready": 1}, netlist)
    netlist.write_text(netlist.read_text().replace("xcount_q count osc e rst_n vddd vss sg13g2_dfrbpq_1",
                                                   "xcount_q count osc e rst_n vddd vss sg13g2_dfrbp_2"))
    with pytest.raises(SimulationError):
        sequencer_state({"ready": 1, "count": 0}, netlist)


def test_stop_glitch_reset_flags_c2_first():
    table = glitch_table("stop", first="c2", pulse=(14.95e-6, 15.05e-6), power_down=(30.3e-6, 33.3e-6), ready_at=190e-6)
    assert judge_stop(table, VDD, 0.4)["c1_first"] == 0


def test_stop_glitch_en_must_rise_before_osc_falls():
    with pytest.raises(WaveformError):
        judge_stop(glitch_table("stop", pulse=(14.95e-6, 31e-6)), VDD, 0.4)


def test_latch_node_follows_the_netlist(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt cedtick_timing vdda vss\nxlatch vdda vss set_n clr_n pd rdy q qb osc srlatch\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt cedtick_timing vdda vss\nX2 vdda xlatch_q1 osc vdda sg13_hv_pmos w=1u l=0.4u\n"
                         "X3 xlatch_q0 xlatch_qi vdda vdda sg13_hv_pmos w=1u l=0.4u\n.ends\n")
    assert latch_node(schematic, "q0") == "xmacro.xcore.xtiming.xlatch.q0"
    assert latch_node(extracted, "q0") == "xmacro.xcore.xtiming.xlatch_q0"
