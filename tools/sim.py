import os
import re
import subprocess
import threading
import resource
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from tools.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["vi_bias", "idac", "cedtick_timing", "steer", "capbank", "xdet", "srlatch", "pd_stretch"]
STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEQUENCER = ROOT / "build/seq/cedtick_seq.spice"
ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter|could not find a valid modelname")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Models, cells and conditions of one corner, from signoff or from the project's corner table."""

    corner: str
    header: str
    netlist: Path
    folder: Path
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    retries: int = 0


def from_signoff():
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    if missing := [name for name in needed if name not in os.environ]:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vref", "rvref")}
    return Setup(os.environ["SIGNOFF_CORNER"], _models_only(header), Path(os.environ["SIGNOFF_NETLIST"]),
                 Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), params)


def from_corner(name, folder, vdd=None, temp=None, seed=None):
    """A corner of signoff/cedtick.limits.toml, with the kit's model sections, for make targets."""
    table = tomllib.loads((ROOT / "signoff/cedtick.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in table["corner"]}
    aliases = {corner["process"]: corner["name"] for corner in table["corner"]}
    corner = corners.get(name) or corners.get(aliases.get(name, ""))
    if corner is None:
        raise SimulationError(f"no corner {name!r}; the corners are {', '.join(corners)} (or {', '.join(aliases)})")
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = [("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"), ("RES", f"res_{corner.get('res', 'typ')}{end}"),
                ("CAP", f"cap_{corner.get('cap', 'typ')}{end}"), ("HBT", f"hbt_{corner.get('hbt', 'typ')}{end}"),
                ("DIO", f"dio_{process if process in ('ss', 'ff') else 'tt'}")]
    header = "\n".join(f".lib {models}/corner{file}.lib {section}" for file, section in sections)
    header += f"\n.option seed={seed or 1} reltol=1e-4 method=gear rshunt=1e12 chgtol=1e-17 abstol=1e-14\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"cells/{leaf}.spice").read_text() for leaf in LEAVES))
    return Setup(corner["name"], header, netlist, folder, corner["vdd"] if vdd is None else vdd,
                 corner["temp"] if temp is None else temp, dict(corner.get("params", {})))


def _models_only(header):
    """signoff's header less its temperature and supply, which each run here sets itself."""
    return "\n".join(line for line in header.splitlines() if not re.match(r"(?i)\s*\.(temp\b|param\s+vdd\s*=)", line)) + "\n"


def cpu_seconds():
    """CPU time of this process and of every ngspice run it has waited for."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return time.process_time() + children.ru_utime + children.ru_stime


def spiceinit(folder):
    """A start-up file with the kit's OSDI models, for runs that signoff did not start."""
    if "SPICE_USERINIT_DIR" in os.environ and "SIGNOFF_DIR" in os.environ:
        return {}
    pdk = os.environ["PDK_ROOT"]
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi '{path}'" for path in sorted(Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))]
    # written aside and renamed, because parallel runs in one folder would otherwise read it half written
    spare = Path(folder) / f".spiceinit.{threading.get_ident()}"
    spare.write_text("\n".join(lines) + "\n")
    os.replace(spare, Path(folder) / ".spiceinit")
    return {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def run(setup, name, body, vectors, vdd=None, temp=None, includes=(), commands=("run",)):
    """One ngspice run of body at the setup's corner. Returns the saved vectors by name.

    commands are the control lines that run the analyses, ahead of the wrdata of vectors.

    The control block ends with quit, because in batch mode ngspice runs a deck with .meas lines a second time
    after its control block.

    A run that stops on a timestep too small is run once more with a tighter truncation error (trtol=1),
    and says so, because the regenerative edge of a detector still trips ngspice now and then.
    """
    try:
        return _run(setup, name, body, vectors, vdd, temp, includes, commands, "")
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"# {name}: timestep too small, run again with trtol=1")
        setup.retries += 1
        return _run(setup, name, body, vectors, vdd, temp, includes, commands, ".option trtol=1")


def _run(setup, name, body, vectors, vdd, temp, includes, commands, options):
    vdd = setup.vdd if vdd is None else vdd
    temp = setup.temp if temp is None else temp
    folder = setup.folder
    deck, log, data = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    params = "".join(f".param {key}={value}\n" for key, value in setup.params.items())
    lines = [f"* {name} at {setup.corner}, {vdd:g} V, {temp:g} C", setup.header.rstrip(), options, f".temp {temp}", f".param vdd={vdd}",
             params.rstrip(), f".include {setup.netlist}", *(f".include {path}" for path in includes), body.rstrip(),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", *commands,
             f"wrdata {data.name} {' '.join(vectors)}", "quit", ".endc", ".end"]
    deck.write_text("\n".join(line for line in lines if line) + "\n")
    environment = os.environ | spiceinit(folder) | {"OMP_NUM_THREADS": "1"}
    # no clock limit of its own: a loaded machine slows every run, and the bench's own time-out in signoff stays
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or found:
        cause = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: ngspice failed ({cause}); see {log}")
    return read_table(data)


def stdcells():
    return STDCELLS.format(pdk=os.environ["PDK_ROOT"])


def trim_sources(code, supply="vdda", ramp=None):
    """Trim pins driven from the supply rail through 1 kOhm, as a register output would, rising with it on a ramp."""
    if not 0 <= code <= 127 or int(code) != code:
        raise SimulationError(f"trim code {code} is not a 7-bit code")
    high = f"pwl(0 0 {ramp:.6g} {{vdd}})" if ramp else "{vdd}"
    lines = []
    for bit in range(7):
        level = high if (int(code) >> bit) & 1 else "0"
        lines.append(f"vt{bit} trims{bit} 0 {level}")
        lines.append(f"rt{bit} trims{bit} trim{bit} 1k")
    return "\n".join(lines)
