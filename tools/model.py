import argparse
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools import sim  # noqa: E402
from tools.core import FIXED_UNITS, TARGET_HZ, latch_node, run_core  # noqa: E402
from tools.waveform import WaveformError, crossings  # noqa: E402

CODES = 128
SLOPE_CODES = (0, 64, 127)
CAPACITANCE_CODE = 64
RAMP_LEVELS = (0.1, 0.3)
DELAY_START = 0.25
WAKE_RAMP = 10e-6
WAKE_PD_FALL = 40e-6
WAKE_STOP = 250e-6
CORE_RISES = 2
WORKERS = 4
MODEL = sim.ROOT / "model/cedtick_osc.sv"
TESTBENCH = sim.ROOT / "bench/model_tb.sv"

# bias line loads of cedtick_core, so that the block runs see what the core sees
WIRES = """cwbp vbp vdda 60f
cwrdy rdy 0 10f
cwref vref 0 20f"""


@dataclass
class Parameters:
    corner: str
    vref: float
    capacitance: float
    wake: float
    slopes: list
    delays: list
    currents: list = field(default_factory=list)

    def half_period(self, code):
        current = self.currents[code]
        return self.vref * self.capacitance / current + interpolate(self.slopes, self.delays, current / self.capacitance)

    def period(self, code):
        return 2.0 * self.half_period(code)

    def text(self, note):
        lines = [f"# {note}", f"corner {self.corner}", f"vref {self.vref:.7g}", f"capacitance {self.capacitance:.7g}",
                 f"wake {self.wake:.7g}"]
        lines += [f"delay {index} {slope:.7g} {delay:.7g}" for index, (slope, delay) in enumerate(zip(self.slopes, self.delays))]
        lines += [f"current {code} {current:.7g}" for code, current in enumerate(self.currents)]
        return "\n".join(lines) + "\n"


def interpolate(slopes, delays, slope):
    """Delay at slope, straight between the two nearest of three measured slopes, as the model takes it."""
    low = 0 if slope < slopes[1] else 1
    return delays[low] + (delays[low + 1] - delays[low]) * (slope - slopes[low]) / (slopes[low + 1] - slopes[low])


# block runs

def dac_body():
    return f"""
vsupply vdda 0 {{vdd}}
vreference vref_source 0 {{vref}}
rreference vref_source vref {{rvref}}
vpd pd_drive 0 0
rpd pd_drive pd 1k
{sim.trim_sources(0)}
xbias vdda 0 vref pd vbp rdy vi_bias
xdac vdda 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac
cwbp vbp vdda 60f
xswitch iout switch_gate ramp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rswitch switch_gate 0 1k
vramp ramp 0 0.2
xdetp detector_p vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=60 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdetp detector_p 0 0.4
.nodeset v(vbp)=0.98 v(xbias.rtop)=0.4 v(xbias.xloop.gain_gate)=0.5 v(xbias.xloop.vgl)=0.95
.csparam high=vdd
"""


def dac_commands():
    # two operating points, codes 0 and 127, and each code summed from the change of its bits and segments
    units = """let segment = 1
while segment < 32
  set unit = xsu$&segment
  let {0}[segment + 1] = @n.xdac.{{$unit}}.nsg13_lv_pmos[ids]
  let segment = segment + 1
end"""
    return ["let unit_off = vector(33)", "let unit_on = vector(33)", "let ends = vector(2)",
            "op", "let ends[0] = vramp#branch",
            "let unit_off[0] = @n.xdac.xmu0.nsg13_lv_pmos[ids]", "let unit_off[1] = @n.xdac.xmu1.nsg13_lv_pmos[ids]",
            units.format("unit_off"),
            "let bit = 0", "while bit < 7", "  alter vt$&bit dc = $&high", "  let bit = bit + 1", "end",
            "op", "let ends[1] = vramp#branch",
            "let unit_on[0] = @n.xdac.xmu0.nsg13_lv_pmos[ids]", "let unit_on[1] = @n.xdac.xmu1.nsg13_lv_pmos[ids]",
            units.format("unit_on"),
            "let change = unit_on - unit_off",
            "let segments_on = vector(32)", "let segment = 1", "while segment < 32",
            "  let segments_on[segment] = segments_on[segment - 1] + change[segment + 1]",
            "  let segment = segment + 1", "end",
            "let current = vector(128)", "let code = 0", "while code < 128",
            "  let bit0 = code - 2*floor(code/2)", "  let bit1 = floor(code/2) - 2*floor(code/4)",
            "  let current[code] = ends[0] + bit0*change[0] + bit1*change[1] + segments_on[floor(code/4)]",
            "  let code = code + 1", "end",
            "let closure = ends[1] - current[127]",
            "setplot new", "let code = vector(128)", "let current = op2.current",
            "let closure = op2.closure + 0*vector(128)", "setscale code"]


def dac_currents(setup):
    """Charge current of every code from the operating points at codes 0 and 127 and the unit currents."""
    table = sim.run(setup, "dac", dac_body(), ["current", "closure"], commands=dac_commands())
    current = np.abs(table["current"])
    if len(current) != CODES or not np.all(np.diff(table["code"]) == 1):
        raise WaveformError(f"the dac run gave {len(current)} codes, not {CODES}")
    lsb = (current[-1] - current[0]) / (CODES - 1)
    closure = abs(table["closure"][0]) / lsb if lsb > 0 else np.inf
    if not 0.5e-9 < current[0] < current[-1] or closure > 0.5:
        raise WaveformError(f"the dac run gave {1e9 * current[0]:.3f} to {1e9 * current[-1]:.3f} nA with the sum "
                            f"{closure:.2f} LSB off the output at code 127, so the bias or the decode failed")
    return current


def timing_body(code, start, stop, netlist):
    # The latch starts parked with c1 charging from start. The ramp and the detector begin from that operating point,
    # so the run ends a few ns after the first rise of osc instead of after a whole period.
    return f"""
vdda vdda 0 {{vdd}}
vrefs vrefs 0 {{vref}}
rrefs vrefs vref {{rvref}}
vpd pd_drive 0 0
rpd pd_drive pd 1k
{sim.trim_sources(code)}
xbias vdda 0 vref pd vbp rdy vi_bias
xdac vdda 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac
xtiming vdda 0 iout vref vbp pd rdy osc cedtick_timing
{WIRES}
xload oscb osc vdda 0 sg13g2_inv_1
.ic v({latch_node(netlist, "q0")})=0 v({latch_node(netlist, "qi")})={{vdd}} v(xtiming.c1)={start:.6g} v(xtiming.c2)=0
+ v(xbias.xloop.ready_q)={{vdd}} v(xbias.xloop.ready_qn)=0
.save v(xtiming.c1) v(vref) v(osc)
.meas tran osc_rise when v(osc)='0.9*vdd' rise=1
.option autostop
.tran 200n {stop:.6g}
"""


def ramp_run(setup, code, start):
    """Slope of c1 between the ramp levels, if the run starts below them, and the detector delay at that code."""
    # a bound only, the autostop ends the run: half the typical current into twice the capacitance
    stop = 4 * (setup.params.get("vref", 0.4) - start) * 3.3e-12 / ((FIXED_UNITS + code) * 0.625e-9) + 10e-6
    table = sim.run(setup, f"ramp_c{code}", timing_body(code, start, stop, setup.netlist), ["v(xtiming.c1)", "v(vref)", "v(osc)"],
                    includes=[sim.stdcells()])
    time, ramp = table["time"], table["v(xtiming.c1)"]
    result = {"code": code}
    if start < RAMP_LEVELS[0]:
        result["slope"] = ramp_slope(time, ramp, *RAMP_LEVELS)
    result["delay"], result["vref"] = crossing_delay(time, ramp, table["v(vref)"], table["v(osc)"], setup.vdd / 2)
    return result


def ramp_slope(time, ramp, low, high):
    """Slope of a rising ramp between its first crossings of two levels, in V/s."""
    first, second = crossings(time, ramp, low), crossings(time, ramp, high)
    if len(first) == 0 or len(second) == 0 or second[0] <= first[0]:
        raise WaveformError(f"the ramp does not rise through {low:g} V and then {high:g} V")
    return (high - low) / (second[0] - first[0])


def crossing_delay(time, ramp, reference, osc, half):
    """Time from the ramp's first rise through the reference to the next rise of osc, and the reference there."""
    difference = ramp - reference
    cross = crossings(time, difference, 0.0)
    if len(cross) == 0:
        raise WaveformError("the ramp never crossed the reference")
    at = cross[0]
    if np.interp(at, time, osc) > half:
        raise WaveformError(f"osc was already high when the ramp crossed the reference at {at * 1e6:.3f} us")
    edges = crossings(time, osc, half)
    edges = edges[edges > at]
    if len(edges) == 0:
        raise WaveformError(f"osc did not rise after the ramp crossed the reference at {at * 1e6:.3f} us")
    return float(edges[0] - at), float(np.interp(at, time, reference))


def wake_body(code):
    # powered up in power-down, as the wake deck is, because an operating point taken in power-down failed at
    # some corners
    return f"""
vdda vdda 0 pwl(0 0 {WAKE_RAMP:.6g} {{vdd}})
vrefs vrefs 0 pwl(0 0 {WAKE_RAMP:.6g} {{vref}})
rrefs vrefs vref {{rvref}}
vpd pd_drive 0 pwl(0 0 {WAKE_RAMP:.6g} {{vdd}} {WAKE_PD_FALL:.6g} {{vdd}} {WAKE_PD_FALL + 2e-9:.6g} 0)
rpd pd_drive pd 1k
{sim.trim_sources(code, ramp=WAKE_RAMP)}
xstretch vdda 0 pd pds pd_stretch
xbias vdda 0 vref pds vbp rdy vi_bias
xdac vdda 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pds iout idac
xtiming vdda 0 iout vref vbp pds rdy osc cedtick_timing
{WIRES}
xload oscb osc vdda 0 sg13g2_inv_1
.save v(pd) v(xtiming.c1)
.meas tran ramp_high when v(xtiming.c1)={RAMP_LEVELS[1]} rise=1 td={WAKE_PD_FALL:.6g}
.option autostop
.tran 200n {WAKE_STOP:.6g}
"""


def wake_run(setup, code=CAPACITANCE_CODE):
    table = sim.run(setup, "wake", wake_body(code), ["v(pd)", "v(xtiming.c1)"], includes=[sim.stdcells()])
    return wake_time(table["time"], table["v(pd)"], table["v(xtiming.c1)"], setup.vdd / 2, *RAMP_LEVELS)


def wake_time(time, pd, ramp, half, low, high):
    """pd fall to the start of the first c1 ramp, the ramp taken back to vss along its slope between two levels."""
    falls = crossings(time, pd, half, rising=False)
    if len(falls) != 1:
        raise WaveformError(f"pd fell {len(falls)} times in the wake run")
    after = time > falls[0]
    if np.max(ramp[~after], initial=0.0) > low:
        raise WaveformError("c1 left vss before pd fell")
    first = crossings(time[after], ramp[after], low)
    slope = ramp_slope(time[after], ramp[after], low, high)
    if len(first) == 0:
        raise WaveformError("c1 did not ramp after pd fell")
    return float(first[0] - low / slope - falls[0])


# fit and comparison

def predict(points, code):
    """Period at code from a parabola in 1/(95 + code) through three (code, period) points."""
    x = np.array([1.0 / (FIXED_UNITS + point[0]) for point in points])
    y = np.array([point[1] for point in points])
    return float(np.polyval(np.polyfit(x, y, len(points) - 1), 1.0 / (FIXED_UNITS + code)))


def best_code(points):
    errors = {code: abs(1.0 / predict(points, code) / TARGET_HZ - 1.0) for code in range(CODES)}
    return min(errors, key=errors.get)


def worst_error_pct(model, transistor):
    """Signed error of largest magnitude of the model's periods against the transistors', in percent, by code."""
    if not model or set(model) != set(transistor):
        raise WaveformError(f"model codes {sorted(model)} and transistor codes {sorted(transistor)} differ")
    errors = {code: 100.0 * (model[code] / transistor[code] - 1.0) for code in model}
    if not all(np.isfinite(value) for value in errors.values()):
        raise WaveformError("a period is not finite")
    return max(errors.values(), key=abs)


# model in Icarus

def run_model(parameters, folder):
    """Every code of the model from its own edges in Icarus: code -> (period, first rise after pd falls) in s."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(TESTBENCH), str(MODEL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise sim.SimulationError(f"iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+cedtick_parameters={Path(parameters).resolve()}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model_tb.log").write_text(done.stdout + done.stderr)
    return read_model_log(done.stdout + done.stderr, done.returncode)


def read_model_log(text, returncode=0):
    if returncode != 0 or re.search(r"(?im)^\s*(fatal|error)|cedtick_osc:", text):
        raise sim.SimulationError(f"the model run failed: {text.strip()[-400:]}")
    found = {}
    for match in re.finditer(r"(?m)^code (\d+) period_s (\S+) first_s (\S+) function_s (\S+)$", text):
        code, period, first, function = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        # the edges fall on the 1 ps grid of the timescale
        if not np.isfinite(period) or abs(period - function) > 4e-12:
            raise sim.SimulationError(f"code {code}: period {period:.9e} s from the edges, {function:.9e} s from the function")
        found[code] = (period, first)
    if sorted(found) != list(range(CODES)):
        raise sim.SimulationError(f"the model run gave {len(found)} codes, not {CODES}")
    return found


# runs

def block_runs(setup, pool):
    """Futures of the dac run, the three ramp runs and the wake run, and the function that makes the parameters."""
    dac = pool.submit(dac_currents, setup)
    ramps = {code: pool.submit(ramp_run, setup, code, 0.05 if code == CAPACITANCE_CODE else DELAY_START) for code in SLOPE_CODES}
    wake = pool.submit(wake_run, setup)

    def parameters():
        currents = dac.result()
        runs = {code: future.result() for code, future in ramps.items()}
        capacitance = currents[CAPACITANCE_CODE] / runs[CAPACITANCE_CODE]["slope"]
        return Parameters(setup.corner, runs[CAPACITANCE_CODE]["vref"], capacitance, wake.result(),
                          [currents[code] / capacitance for code in SLOPE_CODES], [runs[code]["delay"] for code in SLOPE_CODES],
                          [float(value) for value in currents])
    return parameters


def write_parameters(parameters, path, runs="block runs"):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(path).write_text(parameters.text(f"generated by tools/model.py from the {runs} at {parameters.corner}, {stamp}"))


def print_parameters(parameters):
    print(f"vref_v = {parameters.vref:.6f}")
    print(f"capacitance_pf = {1e12 * parameters.capacitance:.5f}")
    for code, delay in zip(SLOPE_CODES, parameters.delays):
        print(f"delay_c{code}_ns = {1e9 * delay:.2f}")
    print(f"wake_us = {1e6 * parameters.wake:.3f}")


def bench():
    setup = sim.from_signoff()
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            # core runs first, because they are the longest
            cores = {code: pool.submit(run_core, setup, code, rises=CORE_RISES, name=f"core_c{code}") for code in SLOPE_CODES}
            parameters = block_runs(setup, pool)
            periods = {code: future.result().period for code, future in cores.items()}
            code = best_code(list(periods.items()))
            if code not in periods:
                fitted = pool.submit(run_core, setup, code, rises=CORE_RISES, name=f"core_c{code}")
            values = parameters()
            path = setup.folder / f"cedtick_osc_{setup.corner}.txt"
            write_parameters(values, path, "block runs of the model bench")
            model = run_model(path, setup.folder / "model")
            if code not in periods:
                periods[code] = fitted.result().period
    except (sim.SimulationError, WaveformError, OSError) as error:
        print(f"error: {error}")
        print(f"cpu_s = {sim.cpu_seconds():.1f}")
        sys.exit(1)

    write_sweep(model, setup.folder / "model_sweep.csv")
    error = worst_error_pct({code: model[code][0] for code in periods}, periods)
    print(f"period_error_pct = {error:.4f}")
    print_parameters(values)
    for compared in sorted(periods):
        print(f"model_khz_c{compared} = {1e-3 / model[compared][0]:.4f}")
        print(f"transistor_khz_c{compared} = {1e-3 / periods[compared]:.4f}")
    print(f"code = {code}")
    print(f"retries = {setup.retries}")
    print(f"cpu_s = {sim.cpu_seconds():.1f}")


def write_sweep(model, path):
    lines = ["code,model_khz"] + [f"{code},{1e-3 / model[code][0]:.5f}" for code in range(CODES)]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(corner, folder):
    folder = Path(folder).resolve() / corner
    setup = sim.from_corner(corner, folder / "runs")
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            values = block_runs(setup, pool)()
        path = folder / f"cedtick_osc_{setup.corner}.txt"
        write_parameters(values, path, "block runs of make model on the schematic")
        model = run_model(path, folder / "model")
    except (sim.SimulationError, WaveformError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
    write_sweep(model, folder / "sweep.csv")
    print(f"corner {setup.corner}, {setup.vdd:g} V, {setup.temp:g} C, schematic of every block, parameters in {path}")
    print_parameters(values)
    for code in range(CODES):
        print(f"code {code:3d}  {1e-3 / model[code][0]:8.4f} kHz")
    print(f"cpu {sim.cpu_seconds():.1f} s, sweep in {folder / 'sweep.csv'}")


def main():
    parser = argparse.ArgumentParser(description="real-number model of the core: parameters from block runs, sweep and agreement")
    parser.add_argument("what", choices=["bench", "sweep"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/model")
    args = parser.parse_args()
    if args.what == "bench":
        bench()
    else:
        sweep(args.corner, args.folder)


if __name__ == "__main__":
    main()
