import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build/seq"
MODEL = ROOT / "model/cedtick_osc.sv"
PARAMETERS = ROOT / "model/cedtick_osc_tt.txt"


def kit_models():
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [str(cells / "sg13g2_stdcell.v"), str(cells / "sg13g2_udp.v")]


def run(level):
    """Build and run the sequencer testbench around the model on the RTL or the gate netlist, and return its figures."""
    image = BUILD / f"logic_{level}.vvp"
    selection = ["-DGATE_LEVEL", "-I", str(BUILD)] if level == "gate" else ["-I", str(ROOT / "rtl")]
    build = subprocess.run(["iverilog", "-g2012", *selection, "-o", str(image), str(ROOT / "bench/seq_tb.sv"), str(MODEL),
                            *kit_models()], capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit(f"iverilog failed on the {level} netlist:\n{build.stderr}")
    done = subprocess.run(["vvp", "-n", str(image), f"+cedtick_parameters={PARAMETERS}"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"vvp failed on the {level} netlist:\n{done.stdout}{done.stderr}")
    figures = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", done.stdout)
        if len(found) != 1:
            sys.exit(f"the {level} run printed {len(found)} lines '{name} = N'")
        figures[name] = int(found[0])
    return figures, done.stdout


def main():
    if not (BUILD / "cedtick_seq.v").is_file():
        sys.exit("build/seq/cedtick_seq.v is missing: run make seq first")
    if not PARAMETERS.is_file():
        sys.exit(f"{PARAMETERS.relative_to(ROOT)} is missing: the model has no parameters")
    total = {"failures": 0, "unknown_outputs": 0}
    for level in ("rtl", "gate"):
        figures, text = run(level)
        for line in text.splitlines():
            if line.startswith(("FAIL", "trim ")):
                print(f"# {level}: {line}")
        print(f"# {level}: {figures['failures']} failures, {figures['unknown_outputs']} unknown outputs")
        for name in total:
            total[name] += figures[name]
    print(f"failures = {total['failures']}")
    print(f"unknown_outputs = {total['unknown_outputs']}")


if __name__ == "__main__":
    main()
