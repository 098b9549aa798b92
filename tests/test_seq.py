import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "seq"
CELL_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CONVERTER = ROOT / "tools" / "verilog_to_spice.py"
MODEL = ROOT / "model" / "cedtick_osc.sv"
PARAMETERS = ROOT / "model" / "cedtick_osc_tt.txt"
SUBCKT_LINE = ".subckt cedtick_seq vddd vss rst_n en osc pd ready clk_out"


def run(command, timeout=300, **options):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          timeout=timeout, **options)


def require(tool):
    path = shutil.which(tool)
    assert path, f"{tool} is not installed"
    return path


@pytest.fixture(scope="module")
def gate_netlist():
    require("yosys")
    BUILD.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    result = run(["yosys", "-q", "-l", str(BUILD / "synth.log"), "-c", "flow/synth.tcl"],
                 env=environment)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = BUILD / "cedtick_seq.v"
    assert netlist.is_file()

    result = run([sys.executable, str(CONVERTER), str(netlist),
                  "-o", str(BUILD / "cedtick_seq.spice")])
    assert result.returncode == 0, result.stderr
    return netlist


def run_bench(level):
    require("iverilog")
    require("vvp")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"seq_tb_{level}.vvp"
    if level == "gate":
        selection = ["-DGATE_LEVEL", "-I", str(BUILD)]
    else:
        selection = ["-I", str(ROOT / "rtl")]
    result = run(["iverilog", "-g2012", *selection, "-o", str(image), "bench/seq_tb.sv", str(MODEL),
                  str(CELL_DIR / "verilog/sg13g2_stdcell.v"),
                  str(CELL_DIR / "verilog/sg13g2_udp.v")])
    assert result.returncode == 0, result.stderr
    assert PARAMETERS.is_file(), f"{PARAMETERS} is missing"
    result = run(["vvp", "-n", str(image), f"+cedtick_parameters={PARAMETERS}"], timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(text, name):
    match = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert match, f"no '{name} = N' line in the output:\n{text}"
    return int(match.group(1))


def check_output(text):
    assert figure(text, "failures") == 0, text
    assert figure(text, "unknown_outputs") == 0, text
    counts = re.search(r"^(\d+) passed, (\d+) failed$", text, re.MULTILINE)
    assert counts, text
    assert int(counts.group(1)) > 100 and int(counts.group(2)) == 0, text


def test_bench_rtl():
    check_output(run_bench("rtl"))


def test_bench_gate(gate_netlist):
    check_output(run_bench("gate"))


def test_gate_netlist_keeps_clock_gate(gate_netlist):
    text = gate_netlist.read_text()
    assert re.search(r"^\s*sg13g2_lgcp_1\s+clock_gate\b", text, re.MULTILINE)
    assert not re.search(r"\bassign\b", text)


def test_spice_netlist(gate_netlist):
    kit_cells = {}
    for line in (CELL_DIR / "spice/sg13g2_stdcell.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            kit_cells[fields[1]] = len(fields) - 2

    lines = [line for line in (BUILD / "cedtick_seq.spice").read_text().splitlines()
             if line and not line.startswith("*")]
    assert lines[0] == SUBCKT_LINE
    assert lines[-1] == ".ends"
    body = lines[1:-1]
    assert body
    for line in body:
        fields = line.split()
        assert fields[0].startswith("x"), line
        assert fields[-1] in kit_cells, line
        assert len(fields) - 2 == kit_cells[fields[-1]], line
        assert fields[-3:-1] == ["vddd", "vss"], line
    assert any(line.endswith(" sg13g2_lgcp_1") for line in body)


BAD_NETLISTS = {
    "unknown cell": """
module cedtick_seq(a, y);
  input a; output y; wire a; wire y;
  sg13g2_inv_99 u1 (.A(a), .Y(y));
endmodule
""",
    "unconnected pin": """
module cedtick_seq(a, y);
  input a; output y; wire a; wire y;
  sg13g2_nand2_1 u1 (.A(a), .Y(y));
endmodule
""",
    "empty pin": """
module cedtick_seq(a, y);
  input a; output y; wire a; wire y;
  sg13g2_nand2_1 u1 (.A(a), .B(), .Y(y));
endmodule
""",
    "constant pin": """
module cedtick_seq(a, y);
  input a; output y; wire a; wire y;
  sg13g2_nand2_1 u1 (.A(a), .B(1'h1), .Y(y));
endmodule
""",
    "port to port assign": """
module cedtick_seq(a, y);
  input a; output y; wire a; wire y;
  assign y = a;
endmodule
""",
    "expression assign": """
module cedtick_seq(a, b, y);
  input a; input b; output y; wire a; wire b; wire y; wire n;
  assign n = a & b;
  sg13g2_inv_1 u1 (.A(n), .Y(y));
endmodule
""",
}


@pytest.mark.parametrize("case", sorted(BAD_NETLISTS))
def test_converter_rejects(case, tmp_path):
    source = tmp_path / "bad.v"
    source.write_text(BAD_NETLISTS[case])
    output = tmp_path / "bad.spice"
    result = run([sys.executable, str(CONVERTER), str(source), "-o", str(output),
                  "--cells", str(CELL_DIR / "spice/sg13g2_stdcell.spice")])
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not output.exists()


def test_converter_joins_internal_assign(tmp_path):
    source = tmp_path / "alias.v"
    source.write_text("""
module cedtick_seq(a, y);
  input a; output y; wire a; wire y; wire n;
  assign n = a;
  sg13g2_inv_1 u1 (.A(n), .Y(y));
endmodule
""")
    output = tmp_path / "alias.spice"
    result = run([sys.executable, str(CONVERTER), str(source), "-o", str(output),
                  "--cells", str(CELL_DIR / "spice/sg13g2_stdcell.spice")])
    assert result.returncode == 0, result.stderr
    assert "xu1 y a vddd vss sg13g2_inv_1" in output.read_text()
