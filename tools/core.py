from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from tools import sim
from tools.waveform import WaveformError, crossings, period_duty

TARGET_HZ = 32768.0
FIXED_UNITS = 95
FIT_CODES = (40, 80)
START_V = 1.2


@dataclass
class Oscillation:
    code: int
    vdd: float
    temp: float
    period: float
    duty: float
    current: float
    periods: np.ndarray

    @property
    def freq(self):
        return 1.0 / self.period

    @property
    def error_pct(self):
        return 100.0 * (self.freq / TARGET_HZ - 1.0)


def core_body(code, stop):
    # The operating point is solved at 1.2 V and the supply moves to vdd over the first 2 us, because at 1.32 V
    # gmin and source stepping fail and the transient operating point stalls at vref. The first period is not measured.
    return f"""
vdda vdda 0 pwl(0 {START_V} 2u {{vdd}})
vrefs vrefs 0 {{vref}}
rrefs vrefs vref {{rvref}}
vpd pds 0 0
rpd pds pd 1k
{sim.trim_sources(code)}
xcore vdda 0 vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc cedtick_core
xload oscb osc vdda 0 sg13g2_inv_1
.ic v(xcore.xtiming.q)=0 v(xcore.xtiming.qb)={START_V} v(xcore.xstretch.s)=0 v(xcore.xstretch.s_n)={START_V} v(xcore.xbias.xloop.ready_q)={START_V} v(xcore.xbias.xloop.ready_qn)=0
.save v(osc) i(vdda)
.tran 200n {stop:.6g}
"""


def measure(table, vdd, code, temp):
    """Period, duty and supply current over the whole periods after the first, which starts from the operating point."""
    time, osc = table["time"], table["v(osc)"]
    rises = crossings(time, osc, vdd / 2)
    if len(rises) < 4:
        raise WaveformError(f"{len(rises)} rising edges of osc, so fewer than two whole periods after the first")
    period, duty, periods = period_duty(time, osc, vdd / 2, start=rises[1] - 1e-9)
    window = (time >= rises[1]) & (time <= rises[-1])
    current = -np.trapezoid(table["i(vdda)"][window], time[window]) / (time[window][-1] - time[window][0])
    return Oscillation(code, vdd, temp, period, duty, float(current), periods)


def run_core(setup, code, vdd=None, temp=None, stop=None, name=None):
    vdd = setup.vdd if vdd is None else vdd
    temp = setup.temp if temp is None else temp
    name = name or f"core_c{code}_{vdd:g}v_{temp:g}c"
    if stop is None:
        # four rises at the longest period of the slow corner, whose first ramp can take a whole period
        stop = 200e-6 * max(1.0, (FIXED_UNITS + 56) / (FIXED_UNITS + code))
    table = sim.run(setup, name, core_body(code, stop), ["v(osc)", "i(vdda)"], vdd, temp,
                    includes=[sim.ROOT / "cells/cedtick_core.spice", sim.stdcells()])
    return measure(table, vdd, code, temp)


def predict(points, code):
    """Period at code from T = a/(95 + code) + b through the two given runs."""
    (x1, t1), (x2, t2) = [(1.0 / (FIXED_UNITS + point.code), point.period) for point in points]
    slope = (t2 - t1) / (x2 - x1)
    return t1 + slope * (1.0 / (FIXED_UNITS + code) - x1)


def best_code(points):
    periods = {code: predict(points, code) for code in range(128)}
    return min(periods, key=lambda code: abs(1.0 / periods[code] / TARGET_HZ - 1.0))


def fit_code(setup, vdd=None, temp=None, log=print):
    """Trim code nearest to 32.768 kHz: two runs fit the period against 1/I(code), a third checks the chosen code."""
    runs = parallel(setup, [dict(code=code, vdd=vdd, temp=temp) for code in FIT_CODES])
    for point in runs:
        log(f"fit code {point.code}: {point.freq / 1e3:.4f} kHz")
    code = best_code(runs)
    checks = []
    for attempt in range(2):
        check = run_core(setup, code, vdd, temp)
        log(f"check code {code}: {check.freq / 1e3:.4f} kHz, {check.error_pct:+.3f} %")
        runs.append(check)
        checks.append(check)
        if abs(check.error_pct) < 0.4 or code in (0, 127):
            break
        nearest = sorted(runs[:-1], key=lambda point: abs(point.code - code))[0]
        if nearest.code == code:
            break
        better = best_code([nearest, check])
        if better == code:
            break
        code = better
    return min(checks, key=lambda point: abs(point.error_pct)), runs


def parallel(setup, points, workers=3):
    """run_core at each point, a few ngspice runs at a time, in the order given."""
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(run_core, setup, **point) for point in points]
    return [future.result() for future in futures]

