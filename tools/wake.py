import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import sim  # noqa: E402
from tools.core import TARGET_HZ, fit_code  # noqa: E402
from tools.waveform import WaveformError, crossings  # noqa: E402

ENABLE_AT = 10e-6
STOP = 520e-6
CLEAN_PCT = 1.0


def macro_body(code, stop=STOP, enable_at=ENABLE_AT):
    return f"""
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}
vrefs vrefs 0 {{vref}}
rrefs vrefs vref {{rvref}}
vrst rsts 0 pwl(0 0 2u 0 2.002u {{vdd}})
rrst rsts rst_n 1k
ven ens 0 pwl(0 0 {enable_at:.6g} 0 {enable_at + 2e-9:.6g} {{vdd}})
ren ens en 1k
{sim.trim_sources(code)}
xmacro vdda vddd 0 vref rst_n en trim6 trim5 trim4 trim3 trim2 trim1 trim0 ready clk_out cedtick
xloadr readyb ready vddd 0 sg13g2_inv_1
xloadc clkb clk_out vddd 0 sg13g2_inv_1
.save v(clk_out) v(ready) v(xmacro.osc) v(xmacro.pd) v(xmacro.xcore.xtiming.c1) v(xmacro.xcore.xtiming.c2) v(en) v(vref) i(vrefs)
.tran 20n {stop:.6g} 0 50n
"""


def wake(setup, code, name="wake"):
    vectors = ["v(clk_out)", "v(ready)", "v(xmacro.osc)", "v(xmacro.pd)", "v(xmacro.xcore.xtiming.c1)", "v(xmacro.xcore.xtiming.c2)", "v(en)",
               "v(vref)", "i(vrefs)"]
    if not sim.SEQUENCER.is_file():
        raise sim.SimulationError(f"{sim.SEQUENCER} is missing: run make seq first")
    includes = [sim.ROOT / "cells/cedtick_core.spice", sim.ROOT / "cells/cedtick.spice", sim.SEQUENCER, sim.stdcells()]
    table = sim.run(setup, name, macro_body(code), vectors, includes=includes, minutes=20)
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


def main():
    setup = sim.from_signoff()
    fit = sim.Setup(setup.corner, setup.header, setup.netlist, setup.folder, 1.2, 27.0, setup.params)
    chosen, _ = fit_code(fit)
    figures = wake(setup, chosen.code)
    print(f"code = {chosen.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"retries = {fit.retries + setup.retries}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")
    if not figures["c1_first"]:
        print("error: the first ramp after power-down was not on c1, or osc rose before c1 crossed vref")
        sys.exit(1)


if __name__ == "__main__":
    main()
