import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools import sim
from tools.waveform import WaveformError, crossings, period_duty

TARGET_HZ = 32768.0
FIXED_UNITS = 95
FIT_CODES = (40, 80)
START_V = 1.2
RISES = 3
PRECHARGE_V = 0.3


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


def latch_node(netlist, name):
    """A node of the latch in cedtick_timing, in the schematic's hierarchy or in the flat extracted netlist."""
    flat = re.search(rf"(?m)\bxlatch_{name}\b", Path(netlist).read_text())
    return f"xtiming.xlatch{'_' if flat else '.'}{name}"


def core_body(code, stop, rises=RISES, netlist=None):
    # The operating point is solved at 1.2 V and the supply moves to vdd over the first 2 us, because at 1.32 V
    # gmin and source stepping fail and the transient operating point stalls at vref. The time up to the first rise of
    # osc is not measured. The run ends at the last rise that it measures (autostop on the measure), a few ns past
    # its mid-supply crossing, or at stop, which bounds it at the longest period of the slow corner.
    # Given the netlist, c1 starts 100 mV below vref with the latch set to charge it, so the first rise comes within
    # a few us instead of after two ramps. Only where the supply does not move, since the first rise would then follow
    # the supply step too closely.
    start = ""
    if netlist:
        start = (f"\n.ic v(xcore.{latch_node(netlist, 'q0')})=0 v(xcore.{latch_node(netlist, 'qi')})={START_V}"
                 f" v(xcore.xtiming.c1)={PRECHARGE_V}")
    return f"""
vdda vdda 0 pwl(0 {START_V} 2u {{vdd}})
vrefs vrefs 0 {{vref}}
rrefs vrefs vref {{rvref}}
vpd pds 0 0
rpd pds pd 1k
{sim.trim_sources(code)}
xcore vdda 0 vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc cedtick_core
xload oscb osc vdda 0 sg13g2_inv_1
.ic v(xcore.xtiming.q)=0 v(xcore.xtiming.qb)={START_V} v(xcore.xstretch.s)=0 v(xcore.xstretch.s_n)={START_V} v(xcore.xbias.xloop.ready_q)={START_V} v(xcore.xbias.xloop.ready_qn)=0{start}
.save v(osc) i(vdda)
.meas tran osc_rise{rises} when v(osc)='0.9*vdd' rise={rises}
.option autostop
.tran 200n {stop:.6g}
"""


def measure(table, vdd, code, temp, rises=RISES):
    """Period, duty and supply current over the whole periods from the first rise of osc, at least rises - 1 of them.

    The time up to that rise starts from the operating point and is not measured. The first whole period matched the
    next two within 14 ppm in the trim runs at tt, and within 121 ppm at the crossed corners (doc/design_notes.rst).
    """
    time, osc = table["time"], table["v(osc)"]
    edges = crossings(time, osc, vdd / 2)
    if rises < 2 or len(edges) < rises:
        raise WaveformError(f"{len(edges)} rising edges of osc, so fewer than {rises - 1} whole periods")
    period, duty, periods = period_duty(time, osc, vdd / 2, start=edges[0] - 1e-9, least=rises - 1)
    window = (time >= edges[0]) & (time <= edges[-1])
    current = -np.trapezoid(table["i(vdda)"][window], time[window]) / (time[window][-1] - time[window][0])
    return Oscillation(code, vdd, temp, period, duty, float(current), periods)


def run_core(setup, code, vdd=None, temp=None, stop=None, name=None, rises=RISES):
    vdd = setup.vdd if vdd is None else vdd
    temp = setup.temp if temp is None else temp
    name = name or f"core_c{code}_{vdd:g}v_{temp:g}c"
    if stop is None:
        # a bound only, the autostop ends the run: four rises at the longest period of the slow corner
        stop = 200e-6 * max(1.0, (FIXED_UNITS + 56) / (FIXED_UNITS + code))
    table = sim.run(setup, name, core_body(code, stop, rises, setup.netlist if vdd == START_V else None), ["v(osc)", "i(vdda)"], vdd, temp,
                    includes=[sim.ROOT / "cells/cedtick_core.spice", sim.stdcells()])
    return measure(table, vdd, code, temp, rises)


def predict(points, code):
    """Period at code from T = a/(95 + code) + b through the two given runs."""
    (x1, t1), (x2, t2) = [(1.0 / (FIXED_UNITS + point.code), point.period) for point in points]
    slope = (t2 - t1) / (x2 - x1)
    return t1 + slope * (1.0 / (FIXED_UNITS + code) - x1)


def best_code(points):
    periods = {code: predict(points, code) for code in range(128)}
    return min(periods, key=lambda code: abs(1.0 / periods[code] / TARGET_HZ - 1.0))


def fit(setup, vdd=None, temp=None, log=print):
    """Code nearest to 32.768 kHz from two runs that fit the period against 1/I(code), and the two runs."""
    runs = parallel(setup, [dict(code=code, vdd=vdd, temp=temp) for code in FIT_CODES])
    for point in runs:
        log(f"fit code {point.code}: {point.freq / 1e3:.4f} kHz")
    return best_code(runs), runs


def fit_code(setup, vdd=None, temp=None, log=print, beside=()):
    """Trim code nearest to 32.768 kHz: two runs fit the period against 1/I(code), a third checks the chosen code.

    beside lists further runs (vdd and temp of run_core) made at the chosen code together with its check; they are
    made again only if the check moves the code. Returns the best check, every run of the fit and the checks, and
    the runs beside the best check.
    """
    code, runs = fit(setup, vdd, temp, log)
    attempts = []
    for attempt in range(2):
        points = [dict(code=code, vdd=vdd, temp=temp)] + [dict(code=code, **point) for point in beside]
        made = parallel(setup, points, workers=len(points))
        check = made[0]
        log(f"check code {code}: {check.freq / 1e3:.4f} kHz, {check.error_pct:+.3f} %")
        runs.append(check)
        attempts.append(made)
        if abs(check.error_pct) < 0.4 or code in (0, 127):
            break
        nearest = sorted(runs[:-1], key=lambda point: abs(point.code - code))[0]
        if nearest.code == code:
            break
        better = best_code([nearest, check])
        if better == code:
            break
        code = better
    best = min(attempts, key=lambda made: abs(made[0].error_pct))
    return best[0], runs, best[1:]


def parallel(setup, points, workers=3):
    """run_core at each point, a few ngspice runs at a time, in the order given."""
    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(run_core, setup, **point) for point in points]
    return [future.result() for future in futures]

