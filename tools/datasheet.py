import argparse
import csv
import fnmatch
import json
import math
import re
import statistics
import sys
import time
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tools.results_table import limit  # noqa: E402
from tools.wake import ENABLE_AT, RESET_UNTIL  # noqa: E402
from tools.waveform import WaveformError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cedtick.toml"
LIMITS = "signoff/cedtick.limits.toml"
CORNERS = ("tt", "slow", "fast")
TARGET_KHZ = 32.768
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
TRIM_POINT = re.compile(r"^# code (\d+), ([\d.]+) V, ([\d.-]+) C: ([\d.]+) kHz, duty ([\d.]+) %$")
FIT_POINT = re.compile(r"^(?:fit|check) code (\d+): ([\d.]+) kHz")
WAKE_TRACES = [("v(en)", "en"), ("v(xmacro.pd)", "pd"), ("v(xmacro.xcore.xtiming.c1)", "c1"), ("v(xmacro.xcore.xtiming.c2)", "c2"),
               ("v(xmacro.osc)", "osc"), ("v(ready)", "ready"), ("v(clk_out)", "clk_out")]

# rows of the characteristics table, in the order of the table
CHARACTERISTICS = ["freq_trimmed", "supply_sensitivity", "temp_drift", "duty_cycle", "period_jitter", "run_power", "pd_current",
                   "pd_current_stretch", "sequencer_leakage", "wake_ready", "wake_settle", "function_typical", "function_corners",
                   "glitch_ready", "pd_stretch", "bias_startup", "bias_loop_pm", "model_agreement"]

# the pd deck averages while the leakage still falls
PD_WINDOW = "averaged from 0.9 to 1 ms after power-up while the current still falls, an upper bound on the settled current"
ROW_CONDITIONS = {"pd_current": PD_WINDOW, "pd_current_stretch": PD_WINDOW}


class DatasheetError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path):
    """Records of values.csv by row name, each with its corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run {CONFIG} first")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    header = ["row", "where", "value", "unit", "netlist"]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    rows = {}
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{line}: {len(fields)} fields where {len(header)} are named")
        record = dict(zip(header, fields))
        where = record["where"].replace(",", " ").split()
        if not where or where[0] not in CORNERS:
            raise DatasheetError(f"{path}:{line}: no corner in {record['where']!r}")
        rows.setdefault(record["row"], []).append({"corner": where[0], "where": record["where"],
                                                   "value": number(record["value"], f"{path}:{line}"),
                                                   "unit": record["unit"], "netlist": record["netlist"]})
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: run signoff run {CONFIG} first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "version"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    if report.get("not_run"):
        # a run with --only leaves checks out, and is not the whole sign-off run that the datasheet names
        if "spec" in report["not_run"]:
            raise DatasheetError(f"{path}: the run left out the spec check")
    return report


def read_figures(path):
    """Figures printed as 'name = number' in a bench log, the last of each name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    figures = {}
    for line, text in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        found = FIGURE.match(text)
        if found:
            figures[found[1]] = (found[2], f"{path}:{line}")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path}: no figure {name}")
    text, where = figures[name]
    return number(text, where)


def bench_runs(spec, bench, pattern="*"):
    """Run folders of a bench, by folder name."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: bench {bench} did not run")
    runs = {path.name: path for path in sorted(folder.glob(pattern)) if path.is_dir()}
    if not runs:
        raise DatasheetError(f"{folder}: no run folder matches {pattern}")
    return runs


def bench_log(run):
    for name in ("command.log", "run.log"):
        if (run / name).is_file():
            return run / name
    raise DatasheetError(f"{run}: neither command.log nor run.log")


def corner_figures(spec, bench, names, suffix="", corners=CORNERS):
    """Named figures of a bench at each corner, from the run folder CORNER plus suffix."""
    runs = bench_runs(spec, bench)
    table = {}
    for corner in corners:
        folder = f"{corner}{suffix}"
        if folder not in runs:
            raise DatasheetError(f"{Path(spec) / bench / folder} is missing")
        log = bench_log(runs[folder])
        figures = read_figures(log)
        table[corner] = {name: figure(figures, name, log) for name in names}
    return table


def span(records):
    """Least and greatest record by value, each with its corner."""
    if not records:
        raise DatasheetError("no values to compare")
    least = min(records, key=lambda record: record["value"])
    greatest = max(records, key=lambda record: record["value"])
    return least, greatest


def config_rows(root):
    rows = []
    for path, project in ((LIMITS, False), (CONFIG, True)):
        file = Path(root) / path
        if not file.is_file():
            raise DatasheetError(f"{file} is missing")
        rows += [row | {"project": project} for row in tomllib.loads(file.read_text()).get("spec", [])]
    return rows


def pending_rows(root):
    path = Path(root) / "signoff/pending"
    if not path.is_file():
        return set()
    keys = set()
    for text in path.read_text().splitlines():
        if text.strip() and not text.startswith("#"):
            keys.add(text.split()[0])
    return keys


def extracted_benches(spec):
    """Benches of which a run simulated the extracted timing core."""
    found = set()
    for cells in Path(spec).glob("*/*/cells.spice"):
        with open(cells, errors="replace") as stream:
            head = stream.read(4096)
        if "extracted by Magic" in head:
            found.add(cells.parent.parent.name)
    return found


def source(records, bench, extracted):
    kinds = sorted({record["netlist"] for record in records})
    words = []
    for kind in kinds:
        if kind == "model":
            words.append("model")
        elif kind == "layout":
            words.append("extracted layout")
        elif kind == "schematic":
            words.append("schematic, timing core extracted" if bench in extracted else "schematic")
        elif kind == "configured":
            words.append("bench netlist")
        else:
            raise DatasheetError(f"bench {bench}: unknown netlist kind {kind!r} in values.csv")
    if bench == "model":
        return "model against the transistor core (" + ", ".join(words) + ")"
    return ", ".join(words)


def limit_text(row):
    return limit(row) + (" (stretch)" if row.get("stretch") else "")


def conditions(row):
    parts = []
    for key, value in row.get("at", {}).items():
        unit = {"temp": "°C", "vdd": "V"}.get(key, "")
        values = value if isinstance(value, list) else [value]
        parts.append(" and ".join(f"{item:g} {unit}".strip() for item in values))
    if row.get("samples"):
        parts.append(f"{row['samples']} mismatch samples")
    if row["name"] in ROW_CONDITIONS:
        parts.append(ROW_CONDITIONS[row["name"]])
    return ", ".join(parts) or "the corner's own supply and temperature"


def fmt(value):
    return f"{value:.4g}"


def characteristic(row, records, extracted):
    """One line of the characteristics table: min, typical and max over the corners or samples."""
    bench = row["figure"].split(".")[0]
    corners = sorted({record["corner"] for record in records}, key=CORNERS.index)
    if row.get("statistic"):
        values = " / ".join(fmt(record["value"]) for record in records)
        cells = ["", f"{values} ({row['statistic']})", ""]
    else:
        least, greatest = span(records)
        typical = [record["value"] for record in records if record["corner"] == "tt"]
        if row.get("samples") and len(typical) > 1:
            middle = fmt(statistics.mean(typical)) + " (mean)"
        else:
            middle = " / ".join(fmt(value) for value in typical) or "-"
        if len(records) == 1:
            cells = ["-", middle, "-"]
        else:
            cells = [f"{fmt(least['value'])} ({least['corner']})", middle, f"{fmt(greatest['value'])} ({greatest['corner']})"]
    unit = row.get("unit", records[0]["unit"])
    run = f"{bench}, {', '.join(corners)}" + (f", {row['samples']} samples" if row.get("samples") else "")
    return [row["name"], *cells, unit, limit_text(row), conditions(row), run, source(records, bench, extracted)]


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def characteristics(rows, values, pending, extracted, names):
    lines = []
    by_name = {row["name"]: row for row in rows}
    for name in names:
        if name not in by_name:
            raise DatasheetError(f"row {name} is in neither {LIMITS} nor {CONFIG}")
        row = by_name[name]
        if name in values:
            lines.append(characteristic(row, values[name], extracted))
        elif any(fnmatch.fnmatchcase(f"cedtick:spec:{name}", key) for key in pending):
            lines.append([name, "", "not measured, open in signoff/pending", "", row.get("unit", ""), limit_text(row),
                          conditions(row), row["figure"].split(".")[0], "-"])
        else:
            raise DatasheetError(f"row {name} has no value in values.csv and is not open in signoff/pending")
    return lines


class Sheet:
    def __init__(self, run, root):
        self.run, self.root = Path(run), Path(root)
        self.spec = self.run / "spec"
        self.report = read_report(self.run / "report.json")
        self.values = read_values(self.spec / "values.csv")
        self.rows = config_rows(self.root)
        self.pending = pending_rows(self.root)
        self.extracted = extracted_benches(self.spec)

    # figures of the benches
    def wake(self):
        names = ["code", "ready_us", "first_osc_us", "first_clk_us", "vref_run_na", "vref_wake_pc", "vref_kick_mv", "glitch_pd_min_us"]
        return corner_figures(self.spec, "wake", names)

    def stretch(self):
        return corner_figures(self.spec, "stretch", ["stretch_us"])

    def power_down(self):
        return corner_figures(self.spec, "pd", ["ipd_na", "seq_leak_na", "vref_pd_na"], "_temp_70_vdd_1.32")

    def noise(self):
        names = ["crossing_mv", "density_nv", "noise_uv", "unity_mhz", "crossing_ns", "jitter_ns", "jitter_ppm"]
        return corner_figures(self.spec, "noise", names, corners=("tt",))["tt"]

    def trim(self):
        """Fit and check runs, the supply and temperature points, and the trimmed code at each corner."""
        runs = bench_runs(self.spec, "trim")
        result = {}
        for corner in CORNERS:
            folder = f"{corner}_temp_27_vdd_1.2"
            if folder not in runs:
                raise DatasheetError(f"{self.spec / 'trim' / folder} is missing")
            log = bench_log(runs[folder])
            lines = log.read_text(errors="replace").splitlines()
            figures = read_figures(log)
            points = []
            for line in lines:
                if line.startswith("# code"):
                    found = TRIM_POINT.match(line)
                    if not found:
                        raise DatasheetError(f"{log}: garbled line {line!r}")
                    points.append({"code": int(found[1]), "vdd": float(found[2]), "temp": float(found[3]), "khz": float(found[4])})
            fits = [(int(found[1]), float(found[2])) for found in map(FIT_POINT.match, lines) if found]
            code = int(figure(figures, "code", log))
            khz = figure(figures, "freq_khz", log)
            if not fits or len(points) != 4:
                raise DatasheetError(f"{log}: {len(fits)} fit runs and {len(points)} supply and temperature points, not 4")
            result[corner] = {"code": code, "khz": khz, "points": points, "fits": fits,
                              "code0_khz": figure(figures, "freq_code0_khz", log), "code127_khz": figure(figures, "freq_code127_khz", log),
                              "current_na": figure(figures, "current_na", log)}
        return result

    def model(self):
        runs = bench_runs(self.spec, "model", "tt*")
        run = next(iter(runs.values()))
        sweep = run / "model_sweep.csv"
        if not sweep.is_file():
            raise DatasheetError(f"{sweep} is missing")
        codes, khz = [], []
        with open(sweep, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"code", "model_khz"} <= set(reader.fieldnames):
                raise DatasheetError(f"{sweep}: header is not code,model_khz")
            for line, record in enumerate(reader, start=2):
                codes.append(int(number(record["code"], f"{sweep}:{line}")))
                khz.append(number(record["model_khz"], f"{sweep}:{line}"))
        if sorted(codes) != list(range(128)):
            raise DatasheetError(f"{sweep}: {len(codes)} codes, not 0 to 127 once each")
        log = bench_log(run)
        figures = read_figures(log)
        transistor = {}
        for name in figures:
            found = re.fullmatch(r"transistor_khz_c(\d+)", name)
            if found:
                transistor[int(found[1])] = figure(figures, name, log)
        if not transistor:
            raise DatasheetError(f"{log}: no transistor_khz_cN figure")
        return {"codes": codes, "khz": khz, "transistor": transistor, "run": run.name}

    def duty(self):
        runs = bench_runs(self.spec, "osc", "tt_sample_*")
        duties = []
        for run in runs.values():
            log = bench_log(run)
            duties.append(figure(read_figures(log), "duty_pct", log))
        return duties

    def wake_trace(self):
        path = self.spec / "wake/tt/wake.txt"
        try:
            data = read_table(path)
        except WaveformError as error:
            raise DatasheetError(str(error)) from None
        missing = [name for name, _ in WAKE_TRACES if name not in data]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)}")
        return data


def plots(trim, model, duties, trace, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "savefig.dpi": 90})
    written = {}

    def save(figure_, name):
        path = folder / name
        figure_.tight_layout()
        figure_.savefig(path, metadata={"Software": None})
        pyplot.close(figure_)
        written[name] = path

    # frequency against code
    figure_, axes = pyplot.subplots(figsize=(5, 3.2))
    axes.plot(model["codes"], model["khz"], lw=1, label="model, tt")
    codes = sorted(model["transistor"])
    axes.plot(codes, [model["transistor"][code] for code in codes], "o", ms=4, label="transistors, model bench, tt")
    for corner, marker in zip(CORNERS, "sv^"):
        fits = trim[corner]["fits"]
        axes.plot([code for code, _ in fits], [khz for _, khz in fits], marker, ms=4, mfc="none", label=f"transistors, trim bench, {corner}")
    axes.axhline(TARGET_KHZ, color="grey", lw=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency, kHz")
    axes.legend(fontsize=6)
    save(figure_, "datasheet_code.png")

    # supply and temperature at the trimmed code
    figure_, (left, right) = pyplot.subplots(1, 2, figsize=(6, 2.6))
    for corner, marker in zip(CORNERS, "osv"):
        data = trim[corner]
        centre = {"vdd": 1.2, "temp": 27.0, "khz": data["khz"]}
        supply = sorted([point for point in data["points"] if point["temp"] == 27.0] + [centre], key=lambda point: point["vdd"])
        thermal = sorted([point for point in data["points"] if point["vdd"] == 1.2] + [centre], key=lambda point: point["temp"])
        label = f"{corner}, code {data['code']}"
        left.plot([point["vdd"] for point in supply], [point["khz"] for point in supply], marker + "-", ms=3, lw=1, label=label)
        right.plot([point["temp"] for point in thermal], [point["khz"] for point in thermal], marker + "-", ms=3, lw=1, label=label)
    left.set_xlabel("supply, V (27 °C)")
    right.set_xlabel("temperature, °C (1.2 V)")
    left.set_ylabel("frequency, kHz")
    right.legend(fontsize=6)
    save(figure_, "datasheet_drift.png")

    # wake at tt
    time_us = trace["time"] * 1e6
    keep = slice(None, None, max(1, len(time_us) // 4000))
    figure_, axes = pyplot.subplots(len(WAKE_TRACES), 1, figsize=(6, 4.6), sharex=True)
    for axis, (vector, name) in zip(axes, WAKE_TRACES):
        axis.plot(time_us[keep], trace[vector][keep], lw=0.7)
        axis.set_ylabel(name, rotation=0, ha="right", va="center")
        axis.set_yticks([])
    axes[-1].set_xlabel("time, us")
    save(figure_, "datasheet_wake.png")

    # duty over the mismatch samples
    figure_, axes = pyplot.subplots(figsize=(4, 2.4))
    axes.hist(duties, bins=12)
    axes.set_xlabel("duty cycle, %")
    axes.set_ylabel("samples")
    save(figure_, "datasheet_duty.png")
    return written


def run_name(sheet):
    report = sheet.report
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((sheet.run / "report.json").stat().st_mtime))
    return f"`signoff run {CONFIG}` (signoff {report['version']}, verdict SIGNOFF {report['verdict']}, report of {stamp})"


DIAGRAM = """\
```
 vdda ──┬─────────────┬──────────────────────────────────────────────────────┐
        │             │                              cedtick_timing (drawn)  │
 vref ──┼─► vi_bias ─ vbp, rdy ─► idac ─ iout ─► steer ─┬─ c1 ─► xdet ─ set_n ─┐
(rvref) │                         trim[6:0]             │                    srlatch ─ q, qb ─► steer
        │                                               └─ c2 ─► xdet ─ clr_n ─┘   │
        │                                      capbank (C1, C2)                  osc
        │   pd_stretch ─ pds (to every analog block)                              │
 vddd ──┴─► cedtick_seq (sg13g2 cells) ◄── osc ────────────────────────────────────┘
 en, rst_n ──►    ──► pd (to pd_stretch), ready, clk_out
```
"""


def render(sheet, figures):
    wake, stretch, power_down, noise, trim, model, duties = (figures[key] for key in
                                                            ("wake", "stretch", "pd", "noise", "trim", "model", "duty"))
    glitch_min = min(wake[corner]["glitch_pd_min_us"] for corner in CORNERS)
    stretch_min = min(stretch[corner]["stretch_us"] for corner in CORNERS)
    jitter_row = {row["name"]: row for row in sheet.rows}.get("period_jitter", {})
    header = ["row", "min", "typ", "max", "unit", "limit", "conditions", "run", "from"]
    out = []

    out.append("# Cedtick datasheet\n")
    out.append(f"Generated by tools/datasheet.py (`make datasheet`) from the run {run_name(sheet)}. Its records are in "
               f"build/signoff/{sheet.report['name']}/, and every figure below comes from that run.\n")

    out.append("## Description\n")
    out.append("Cedtick is a 32.768 kHz relaxation-oscillator hard macro on IHP SG13G2, made as the sleep clock of a wearable ECG "
               "patch SoC. One trimmed current, a copy of Vref/R through an rhigh resistor, is steered alternately into two equal "
               "cap_cmim capacitors. Each capacitor has its own crossing detector referred to the same Vref, and an SR latch "
               "toggles the steering and resets the idle capacitor. The period is\n")
    out.append("    T = 2 (Vref C / I + t_d) = 2 (R C / k + t_d)\n")
    out.append("where k is set by the trim code and t_d is the delay of the detector, the latch and the reset. Vref cancels, so "
               "the frequency follows R C. A wake sequencer in SystemVerilog, synthesised to sg13g2 standard cells, powers the core "
               "up, counts four oscillator cycles, raises ready and then passes the clock out through a glitch-free gate.\n")
    out.append(DIAGRAM)

    out.append("## Pins\n")
    # both benches count the current that the macro returns into the reference source, so the input current is its negative
    vref_run = [-wake[corner]["vref_run_na"] for corner in CORNERS]
    vref_pd = [-power_down[corner]["vref_pd_na"] for corner in CORNERS]
    charge = [wake[corner]["vref_wake_pc"] for corner in CORNERS]
    kicks = [f"{fmt(wake[corner]['vref_wake_pc'])} pC with {fmt(wake[corner]['vref_kick_mv'])} mV at {corner}" for corner in CORNERS]
    kicks = ", ".join(kicks[:-1]) + " and " + kicks[-1]
    pins = [["vdda", "supply", "analog supply, 1.08 to 1.32 V"],
            ["vddd", "supply", "sequencer supply, same range, kept apart so that the sequencer leakage is measured on its own"],
            ["vss", "supply", "ground"],
            ["vref", "input", f"0.4 V reference from the SoC, source resistance up to 100 kΩ. Input current {fmt(min(vref_run))} to "
                              f"{fmt(max(vref_run))} nA in run, {fmt(min(vref_pd))} to {fmt(max(vref_pd))} nA in power-down, "
                              f"up to {fmt(max(charge))} pC at wake"],
            ["rst_n", "input", "asynchronous reset of the sequencer, active low. Hold low until vdda and vddd are both within "
                               "1.08 to 1.32 V"],
            ["en", "input", f"enable, the macro runs while en and rst_n are high. No minimum low time, a low pulse either leaves the "
                            f"core running or powers it down for at least {fmt(min(stretch_min, glitch_min))} us"],
            ["trim[6:0]", "input", "frequency trim, I = (95 + code) I_u"],
            ["ready", "output", "high from the fourth oscillator rise after enable until disable"],
            ["clk_out", "output", "gated clock, whose first pulse is the fifth oscillator period"]]
    out.append(table(["pin", "direction", "function"], pins) + "\n")
    out.append(f"vref drives MOS gates only. Its input current, counted positive into the pin, is {fmt(min(vref_run))} to {fmt(max(vref_run))} nA in run over the "
               f"three corners (wake bench, over the last periods of the run) and {fmt(min(vref_pd))} to {fmt(max(vref_pd))} nA in "
               f"power-down at 70 °C and 1.32 V (pd bench). At wake the gain gate of vi_bias and its compensation capacitor empty "
               f"into it. The charge and the peak excursion of vref through the 100 kΩ source were {kicks} (wake bench). Another "
               f"block on the same reference sees that excursion at every wake.\n")
    out.append(f"en has no minimum low time. A low pulse on en of any width either leaves the core running or gives it a whole "
               f"power-down followed by a normal wake, because pd_stretch holds the core in power-down for a self-timed interval "
               f"once pd has risen. That interval was at least {fmt(stretch_min)} us over the three corners (stretch bench), and the "
               f"shortest power-down after a 100 ns low pulse on en was {fmt(glitch_min)} us (wake bench, glitch cases).\n")

    out.append("## Electrical characteristics\n")
    out.append("Each row gives the minimum, typical (tt) and maximum over the corners of signoff/cedtick.limits.toml, with the "
               "corner in parentheses. The corners are tt at 1.2 V and 27 °C, slow (ss devices, wcs resistors and capacitors) at "
               "1.08 V and 0 °C, and fast (ff devices, bcs) at 1.32 V and 70 °C, unless the conditions name others. The run "
               "column names the bench and its corners in the run above, and the last column whether the figure came from the "
               "model, the schematic or the extracted layout. vi_bias, idac and pd_stretch have no layout, and the timing core "
               "is its extraction wherever a bench includes it. Rows marked stretch are printed and gate nothing.\n")
    out.append(table(header, characteristics(sheet.rows, sheet.values, sheet.pending, sheet.extracted, CHARACTERISTICS)) + "\n")
    codes = [f"{trim[corner]['code']} at {corner}" for corner in CORNERS]
    codes = ", ".join(codes[:-1]) + " and " + codes[-1]
    ranges = [f"{fmt(trim[corner]['code0_khz'])} to {fmt(trim[corner]['code127_khz'])} kHz at {corner}" for corner in CORNERS]
    ranges = ", ".join(ranges[:-1]) + " and " + ranges[-1]
    out.append(f"The trim bench chose codes {codes}. Over codes 0 to 127 the frequency spans {ranges}, from the fit of its two "
               f"runs. The code range serves the trim at 27 °C. At the fast corner at 70 °C and at the slow corner at 0 °C it does "
               f"not reach 32.768 kHz, so a retrim there leaves the clock outside 1 % of it. The model line below is the real-number "
               f"model over all 128 codes at tt (model bench), and the points are transistor-level core runs of the model bench "
               f"and of the trim bench.\n")
    out.append("![frequency against trim code](datasheet_code.png)\n")
    out.append("Frequency at the trimmed code of each corner over supply at 27 °C and over temperature at 1.2 V (trim bench):\n")
    out.append("![frequency against supply and temperature](datasheet_drift.png)\n")
    out.append(f"Duty cycle over the {len(duties)} fixed-seed mismatch samples of the osc bench at tt:\n")
    out.append("![duty cycle over the mismatch samples](datasheet_duty.png)\n")

    out.append("## Wake and power-down\n")
    out.append("With en low the sequencer holds pd high. pd_stretch passes pd on to the core at once, which opens the thick-oxide "
               "headers of the bias, the idac and the detectors, discharges both capacitors, clamps the bias lines to the rails "
               "and parks the latch, so C1 always charges first. When en and rst_n are both high, pd falls, and the core follows "
               "once the stretch has run out. vi_bias raises rdy once its output line carries about 80 % of its final current, "
               "and the first C1 ramp starts at rdy. The first rise of osc ends that ramp, ready rises at the fourth rise, and "
               "clk_out starts with the fifth period. On disable the sequencer waits for osc low with the clock gate closed "
               "before it raises pd. A low rst_n clears ready at once but raises pd only once clk_out is low.\n")
    out.append("The sequencer has no power-on reset of its own. With rst_n high while the supplies ramp, it starts in an unknown "
               "state and pd can fall before vdda reaches 1.08 V, so the core starts below its supply range and ready can rise "
               "onto periods more than 1 % from steady state.\n")
    lines = [[corner, int(wake[corner]["code"]), fmt(wake[corner]["first_osc_us"]), fmt(wake[corner]["ready_us"]),
              fmt(wake[corner]["first_clk_us"])] for corner in CORNERS]
    out.append("Times from the rise of en in the wake bench, at each corner's trimmed code, supply and temperature:\n")
    out.append(table(["corner", "code", "first osc rise, us", "ready, us", "first clk_out rise, us"], lines) + "\n")
    out.append(f"The whole macro waking at tt (wake bench), with rst_n released at {RESET_UNTIL * 1e6:g} us and en raised at "
               f"{ENABLE_AT * 1e6:g} us:\n")
    out.append("![wake at tt](datasheet_wake.png)\n")
    lines = [[corner, fmt(power_down[corner]["ipd_na"]), fmt(power_down[corner]["seq_leak_na"]), fmt(-power_down[corner]["vref_pd_na"])]
             for corner in CORNERS]
    out.append("Currents in power-down at 70 °C and 1.32 V (pd bench), averaged from 0.9 to 1 ms after power-up. The leakage "
               "still falls at that time, so the figures bound the settled current from above. The sequencer leakage on vddd is "
               "given apart from the analog current on vdda.\n")
    out.append(table(["corner", "vdda, nA", "vddd (sequencer), nA", "vref input, nA"], lines) + "\n")

    out.append("## Period jitter (estimate)\n")
    out.append("The jitter below is an estimate from a `.noise` analysis and not a simulated figure. ngspice has no periodic noise "
               "analysis and its devices are silent in a transient. The noise bench (bench/noise.sp) holds c1 at the crossing "
               "of one detector (schematic) with vi_bias and the idac running, and refers the noise at the output of its first "
               "stage to c1. Integrated from 32.768 kHz to the unity gain of that stage and divided by the ramp slope 2·Vref·f, "
               "it gives the timing error of one crossing. A period ends two ramps on two detectors, so the period jitter is √2 "
               "times that. The charge current's own noise and the later stages are left out.\n")
    lines = [["offset of the operating point from vref", fmt(noise["crossing_mv"]), "mV"],
             ["input-referred noise at 100 kHz", fmt(noise["density_nv"]), "nV/√Hz"],
             ["unity gain of the first stage", fmt(noise["unity_mhz"]), "MHz"],
             ["integrated input noise", fmt(noise["noise_uv"]), "uV rms"],
             ["one crossing", fmt(noise["crossing_ns"]), "ns rms"],
             ["period jitter", fmt(noise["jitter_ns"]), "ns rms"],
             ["period jitter", fmt(noise["jitter_ppm"]), "ppm rms"]]
    out.append(table(["quantity at tt", "estimate", "unit"], lines) + "\n")
    if jitter_row:
        out.append(f"The design budget is {jitter_row['max']:g} ns rms, so that a ten-period count against the crystal carries "
                   f"0.1 % rms of random error, a tenth of the trim window (row period_jitter, a stretch row).\n")

    out.append("## Layout\n")
    out.append("The drawn timing core contains steer, capbank, both detectors and the latch (doc/cedtick_timing.png, written by "
               "`make layout`). The capacitor array sits in the middle with the detectors mirrored about its axis.\n")
    out.append("![drawn timing core](cedtick_timing.png)\n")

    out.append("## Other rows of the run\n")
    out.append("The remaining rows of the configuration, in the same form:\n")
    others = [row["name"] for row in sheet.rows if row["name"] not in CHARACTERISTICS]
    out.append(table(header, characteristics(sheet.rows, sheet.values, sheet.pending, sheet.extracted, others)))
    return "\n".join(out) + "\n"


def build(run, root, doc):
    doc = Path(doc)
    if not (doc / "cedtick_timing.png").is_file():
        raise DatasheetError(f"{doc / 'cedtick_timing.png'} is missing: run make layout first")
    sheet = Sheet(run, root)
    figures = {"wake": sheet.wake(), "stretch": sheet.stretch(), "pd": sheet.power_down(), "noise": sheet.noise(),
               "trim": sheet.trim(), "model": sheet.model(), "duty": sheet.duty()}
    trace = sheet.wake_trace()
    text = render(sheet, figures)
    plots(figures["trim"], figures["model"], figures["duty"], trace, doc)
    (doc / "datasheet.md").write_text(text)
    return doc / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from a signoff run of the macro")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/cedtick"))
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    try:
        path = build(arguments.run, ROOT, arguments.doc)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
