import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import core, sim  # noqa: E402
from tools.core import TARGET_HZ, fit, predict  # noqa: E402
from tools.waveform import WaveformError, crossings  # noqa: E402

RAMP = 10e-6
RESET_UNTIL = 20e-6
ENABLE_AT = 40e-6
STOP = 550e-6
CLEAN_PCT = 1.0

GLITCH_LOW = 100e-9
GLITCH_AT = 1e-6
GLITCH_STEP = 200e-9
READY_LIMIT = 200e-6
COUNT_C1 = 0.2
STOP_C1_BELOW_VREF = 0.1
FLOP = "sg13g2_dfrbpq_1"
COUNT_STATE = {"ready": 0, "gate_open": 0, "rise_count_0": 0, "rise_count_1": 1}
RUN_STATE = {"ready": 1, "gate_open": 1, "rise_count_0": 0, "rise_count_1": 0}
GLITCH_VECTORS = ["v(en)", "v(ready)", "v(xmacro.osc)", "v(xmacro.pd)", "v(xmacro.xcore.pds)", "v(xmacro.xcore.xtiming.c1)",
                  "v(xmacro.xcore.xtiming.c2)"]


def macro_body(code, stop=STOP, enable_at=ENABLE_AT):
    # powered up from zero with rst_n low, as at power-on, because an operating point taken in power-down failed at
    # some corners
    return f"""
vdda vdda 0 pwl(0 0 {RAMP:.6g} {{vdd}})
vddd vddd 0 pwl(0 0 {RAMP:.6g} {{vdd}})
vrefs vrefs 0 pwl(0 0 {RAMP:.6g} {{vref}})
rrefs vrefs vref {{rvref}}
vrst rsts 0 pwl(0 0 {RESET_UNTIL:.6g} 0 {RESET_UNTIL + 2e-9:.6g} {{vdd}})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 2e-9:.6g} {{vdd}})
ren ens en 1k
{sim.trim_sources(code, ramp=RAMP)}
xmacro vdda vddd 0 vref rst_n en trim6 trim5 trim4 trim3 trim2 trim1 trim0 ready clk_out cedtick
xloadr readyb ready vddd 0 sg13g2_inv_1
xloadc clkb clk_out vddd 0 sg13g2_inv_1
.save v(clk_out) v(ready) v(xmacro.osc) v(xmacro.pd) v(xmacro.xcore.xtiming.c1) v(xmacro.xcore.xtiming.c2) v(en) v(vref) i(vrefs)
.tran 200n {stop:.6g}
"""


def macro_includes():
    if not sim.SEQUENCER.is_file():
        raise sim.SimulationError(f"{sim.SEQUENCER} is missing: run make seq first")
    return [sim.ROOT / "cells/cedtick_core.spice", sim.ROOT / "cells/cedtick.spice", sim.SEQUENCER, sim.stdcells()]


def wake(setup, code, name="wake"):
    vectors = ["v(clk_out)", "v(ready)", "v(xmacro.osc)", "v(xmacro.pd)", "v(xmacro.xcore.xtiming.c1)", "v(xmacro.xcore.xtiming.c2)", "v(en)",
               "v(vref)", "i(vrefs)"]
    table = sim.run(setup, name, macro_body(code), vectors, includes=macro_includes())
    return judge(table, setup.vdd, setup.params.get("vref", 0.4))


def judge(table, vdd, vref):
    """Figures of one wake: ready time, first capacitor, and the gated periods after ready."""
    time = table["time"]
    half = vdd / 2
    enable = crossings(time, table["v(en)"], half)
    ready = crossings(time, table["v(ready)"], half)
    if len(enable) != 1 or len(ready) < 1:
        raise WaveformError(f"en rose {len(enable)} times and ready {len(ready)} times")
    pd_fall = crossings(time, table["v(xmacro.pd)"], half, rising=False)
    if len(pd_fall) < 1:
        raise WaveformError("pd never fell")
    after = time > pd_fall[0]
    c1 = crossings(time[after], table["v(xmacro.xcore.xtiming.c1)"][after], vref)
    c2 = crossings(time[after], table["v(xmacro.xcore.xtiming.c2)"][after], vref)
    osc_rise = crossings(time, table["v(xmacro.osc)"], half)
    first_c1 = c1[0] if len(c1) else np.inf
    first_c2 = c2[0] if len(c2) else np.inf
    c1_first = first_c1 < first_c2 and len(osc_rise) > 0 and osc_rise[0] > first_c1
    clk = table["v(clk_out)"]
    rises = crossings(time, clk, half)
    falls = crossings(time, clk, half, rising=False)
    rises = rises[rises > ready[0]]
    if len(rises) < 4:
        raise WaveformError(f"{len(rises)} rises of clk_out after ready, so no steady state to compare with")
    periods = np.diff(rises)
    steady = float(np.mean(periods[-3:]))
    settle = float(np.max(np.abs(periods / steady - 1.0))) * 100.0
    clean = 0
    for begin, end in zip(rises[:-1], rises[1:]):
        high = falls[(falls > begin) & (falls < end)]
        if len(high) == 1 and abs((end - begin) / steady - 1.0) * 100.0 <= CLEAN_PCT and 0.4 <= (high[0] - begin) / (end - begin) <= 0.6:
            clean += 1
    # vref pin: current that the macro returns into the reference source, which i(vrefs) counts positive
    returned = table["i(vrefs)"]
    wake_end = osc_rise[0] if len(osc_rise) else time[-1]
    during = (time >= pd_fall[0]) & (time <= wake_end)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (returned[1:] + returned[:-1]) * np.diff(time))))
    steady_window = (time >= rises[-4]) & (time <= rises[-1])
    return {
        "ready_us": (ready[0] - enable[0]) * 1e6,
        "settle_pct": settle,
        "clk_error_pct": 100.0 * (1.0 / steady / TARGET_HZ - 1.0),
        "clk_periods": clean,
        "c1_first": int(c1_first),
        "first_osc_us": (osc_rise[0] - enable[0]) * 1e6 if len(osc_rise) else float("nan"),
        "first_clk_us": (rises[0] - enable[0]) * 1e6,
        "vref_run_na": 1e9 * (charge[steady_window][-1] - charge[steady_window][0]) / (rises[-1] - rises[-4]),
        "vref_wake_pc": 1e12 * float(np.max(np.abs(charge[during] - charge[during][0]))),
        "vref_kick_mv": 1e3 * float(np.max(np.abs(table["v(vref)"][during] - vref))),
    }


def sequencer_state(state, netlist=None):
    """.ic of the slave latch of every flop in the synthesised sequencer, each flop named by the net that it drives."""
    netlist = sim.SEQUENCER if netlist is None else Path(netlist)
    flops = {}
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower().startswith("x") and fields[-1].startswith("sg13g2_df"):
            if fields[-1] != FLOP:
                raise sim.SimulationError(f"{fields[0]} is a {fields[-1]}, whose latch nodes are not known here")
            flops[fields[1]] = fields[0]
    if set(flops) != set(state):
        raise sim.SimulationError(f"the sequencer's flops drive {', '.join(sorted(flops))}, not {', '.join(sorted(state))}")
    levels = []
    for net, level in state.items():
        # q of the kit's cell follows net5, and net2 is the nand of net5 and reset_b
        node = f"xmacro.xseq.{flops[net]}"
        high, low = ("{vdd}", "0") if level else ("0", "{vdd}")
        levels.append(f"v({node}.net5)={high} v({node}.net2)={low}")
    return "\n".join(f"+ {level}" for level in levels)


def latch_node(netlist, name):
    """A node of the timing core's latch in the whole macro, in the schematic's hierarchy or in the flat extraction."""
    return f"xmacro.xcore.{core.latch_node(netlist, name)}"


def glitch_body(code, state, c1_start, end, stop, netlist, en_fall=None):
    """The whole macro from a running state: bias settled, latch parked, c1 part way up, stretch released."""
    if en_fall is None:
        en = "ven ens 0 {vdd}"
    else:
        times = (en_fall, en_fall + 2e-9, en_fall + GLITCH_LOW, en_fall + GLITCH_LOW + 2e-9)
        en = "ven ens 0 pwl(0 {{vdd}} {:.10g} {{vdd}} {:.10g} 0 {:.10g} 0 {:.10g} {{vdd}})".format(*times)
    return f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vrefs vrefs 0 {{vref}}
rrefs vrefs vref {{rvref}}
vrst rsts 0 {{vdd}}
rrst rsts rst_n 1k
{en}
ren ens en 1k
{sim.trim_sources(code)}
xmacro vdda vddd 0 vref rst_n en trim6 trim5 trim4 trim3 trim2 trim1 trim0 ready clk_out cedtick
xloadr readyb ready vddd 0 sg13g2_inv_1
xloadc clkb clk_out vddd 0 sg13g2_inv_1
.ic v({latch_node(netlist, "q0")})=0 v({latch_node(netlist, "qi")})={{vdd}} v(xmacro.xcore.xtiming.c1)={c1_start:.6g}
+ v(xmacro.xcore.xstretch.s)=0 v(xmacro.xcore.xstretch.t)={{vdd}} v(xmacro.xcore.xbias.xloop.ready_q)={{vdd}} v(xmacro.xcore.xbias.xloop.ready_qn)=0
{sequencer_state(state)}
.save {" ".join(GLITCH_VECTORS)}
.tran 20n {end:.6g} 0 {GLITCH_STEP:.6g}
.control
{stop}
.endc
"""


def glitch_count(setup, code):
    """en low for 100 ns during count, with the core running and c1 half charged."""
    half, vref = setup.vdd / 2, setup.params.get("vref", 0.4)
    rise = GLITCH_AT + GLITCH_LOW
    stop = f"stop when v(ready) > {half:.6g} when time > {rise + 1e-6:.6g}"
    body = glitch_body(code, COUNT_STATE, COUNT_C1, rise + READY_LIMIT + 5e-6, stop, setup.netlist, en_fall=GLITCH_AT)
    table = sim.run(setup, "glitch_count", body, GLITCH_VECTORS, includes=macro_includes())
    return judge_count(table, setup.vdd, vref)


def glitch_stop(setup, code):
    """en low for 100 ns across an osc rise in run. A first run finds that rise, a second places the pulse on it."""
    half, vref = setup.vdd / 2, setup.params.get("vref", 0.4)
    search = glitch_body(code, RUN_STATE, vref - STOP_C1_BELOW_VREF, 40e-6, f"stop when v(xmacro.osc) > {half:.6g}",
                         setup.netlist)
    table = sim.run(setup, "glitch_stop_search", search, GLITCH_VECTORS, includes=macro_includes())
    rises = crossings(table["time"], table["v(xmacro.osc)"], half)
    if len(rises) == 0:
        raise WaveformError("osc never rose in the first run of the stop glitch")
    fall = float(rises[0]) - GLITCH_LOW / 2
    stop = f"stop when v(ready) > {half:.6g} when time > {fall + GLITCH_LOW + 1e-6:.6g}"
    body = glitch_body(code, RUN_STATE, vref - STOP_C1_BELOW_VREF, fall + GLITCH_LOW + READY_LIMIT + 5e-6, stop,
                       setup.netlist, en_fall=fall)
    table = sim.run(setup, "glitch_stop", body, GLITCH_VECTORS, includes=macro_includes())
    return judge_stop(table, setup.vdd, vref)


def en_pulse(time, en, half):
    falls, rises = crossings(time, en, half, rising=False), crossings(time, en, half)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise WaveformError(f"en fell {len(falls)} times and rose {len(rises)} times, not one low pulse")
    return falls[0], rises[0]


def power_downs(time, pds, half):
    """(start, end) of every stretched power-down of the core."""
    if pds[0] > half:
        raise WaveformError("the core starts in power-down")
    falls = crossings(time, pds, half, rising=False)
    spans = []
    for rise in crossings(time, pds, half):
        later = falls[falls > rise]
        if len(later) == 0:
            raise WaveformError(f"the core stays in power-down from {rise * 1e6:.3f} us to the end of the run")
        spans.append((float(rise), float(later[0])))
    return spans


def first_ramp_on_c1(table, release, vref, half):
    """After the power-down that ends at release, c1 reaches vref before c2 and before osc first rises."""
    time = table["time"]
    after = time > release
    c1 = crossings(time[after], table["v(xmacro.xcore.xtiming.c1)"][after], vref)
    c2 = crossings(time[after], table["v(xmacro.xcore.xtiming.c2)"][after], vref)
    osc = crossings(time[after], table["v(xmacro.osc)"][after], half)
    if len(c1) == 0:
        return False
    return (len(c2) == 0 or c1[0] < c2[0]) and (len(osc) == 0 or osc[0] > c1[0])


def ready_after(time, ready, half, since):
    rises = crossings(time, ready, half)
    rises = rises[rises > since]
    if len(rises) == 0:
        raise WaveformError(f"ready did not rise within {(time[-1] - since) * 1e6:.1f} us of the last rising en")
    return float(rises[0] - since)


def judge_count(table, vdd, vref):
    """en low during count: the core must power down, wake with c1 first, and give ready again."""
    time, half = table["time"], vdd / 2
    fall, rise = en_pulse(time, table["v(en)"], half)
    spans = [span for span in power_downs(time, table["v(xmacro.xcore.pds)"], half) if span[1] > fall]
    if not spans:
        raise WaveformError("the core did not power down when en fell during count")
    return {"ready_us": 1e6 * ready_after(time, table["v(ready)"], half, rise),
            "c1_first": int(first_ramp_on_c1(table, spans[-1][1], vref, half)),
            "pd_us": [1e6 * (end - start) for start, end in spans]}


def judge_stop(table, vdd, vref):
    """en low across an osc rise in run: the sequencer passes through stop, and the core keeps running or resets fully."""
    time, half = table["time"], vdd / 2
    fall, rise = en_pulse(time, table["v(en)"], half)
    osc = table["v(xmacro.osc)"]
    osc_rises = crossings(time, osc, half)
    held = osc_rises[(osc_rises > fall) & (osc_rises < rise)]
    if len(held) != 1:
        raise WaveformError(f"{len(held)} osc rises while en was low, so the pulse missed its edge")
    osc_falls = crossings(time, osc, half, rising=False)
    if not np.any(osc_falls > rise) or osc_falls[osc_falls > held[0]][0] < rise:
        raise WaveformError("osc fell before en rose again")
    ready_falls = crossings(time, table["v(ready)"], half, rising=False)
    if not np.any((ready_falls > held[0]) & (ready_falls < osc_falls[osc_falls > held[0]][0])):
        raise WaveformError("ready stayed high, so the sequencer never passed through stop")
    spans = [span for span in power_downs(time, table["v(xmacro.xcore.pds)"], half) if span[1] > fall]
    return {"ready_us": 1e6 * ready_after(time, table["v(ready)"], half, rise),
            "c1_first": int(first_ramp_on_c1(table, spans[-1][1], vref, half)) if spans else 1,
            "pd_us": [1e6 * (end - start) for start, end in spans],
            "reset": int(bool(spans))}


def glitch_figures(count, stop):
    widths = count["pd_us"] + stop["pd_us"]
    return {"glitch_count_ready_us": count["ready_us"],
            "glitch_stop_ready_us": stop["ready_us"],
            "glitch_ready_us": max(count["ready_us"], stop["ready_us"]),
            "glitch_c1_first": min(count["c1_first"], stop["c1_first"]),
            "glitch_pd_min_us": min(widths),
            "glitch_stop_reset": stop["reset"]}


def main():
    setup = sim.from_signoff()
    fit_setup = sim.Setup(setup.corner, setup.header, setup.netlist, setup.folder, 1.2, 27.0, setup.params)
    # the code from the fit alone: the wake itself measures the frequency at that code, so no check run is made
    code, fitted = fit(fit_setup)

    # the glitch decks run beside the main one, at the same code
    with ThreadPoolExecutor(3) as pool:
        main_run = pool.submit(wake, setup, code)
        count = pool.submit(glitch_count, setup, code)
        stop = pool.submit(glitch_stop, setup, code)
    figures = main_run.result()
    print(f"code = {code}")
    print(f"fit_khz = {1e-3 / predict(fitted, code):.5f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    failed = []
    try:
        glitches = glitch_figures(count.result(), stop.result())
    except (WaveformError, sim.SimulationError) as error:
        glitches = {}
        failed.append(f"error: glitch case: {error}")
    for name, value in glitches.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"retries = {fit_setup.retries + setup.retries}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    if not figures["c1_first"]:
        failed.append("error: the first ramp after power-down was not on c1, or osc rose before c1 crossed vref")
    if glitches and not glitches["glitch_c1_first"]:
        failed.append("error: after a glitch on en the first ramp was not on c1, or osc rose before c1 crossed vref")
    if failed:
        print("\n".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
