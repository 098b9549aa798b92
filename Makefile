PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
CODE ?= 80
SWEEP ?= codes

export PDK ?= ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all deps seq seq-bench flow sim wake test signoff layout crossed model datasheet clean

all: seq

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

SEQ_BUILD := build/seq
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_MODELS := $(SEQ_CELLS)/verilog/sg13g2_stdcell.v $(SEQ_CELLS)/verilog/sg13g2_udp.v

seq: $(SEQ_BUILD)/cedtick_seq.spice

$(SEQ_BUILD)/cedtick_seq.v: rtl/cedtick_seq.sv flow/synth.tcl
	mkdir -p $(SEQ_BUILD)
	yosys -q -l $(SEQ_BUILD)/synth.log -c flow/synth.tcl

$(SEQ_BUILD)/cedtick_seq.spice: $(SEQ_BUILD)/cedtick_seq.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py $< -o $@

SEQ_MODEL := model/cedtick_osc.sv
SEQ_PARAMETERS := model/cedtick_osc_tt.txt

$(SEQ_BUILD)/seq_tb_rtl.vvp: bench/seq_tb.sv rtl/cedtick_seq.sv $(SEQ_MODEL)
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -I rtl -o $@ bench/seq_tb.sv $(SEQ_MODEL) $(SEQ_MODELS)

$(SEQ_BUILD)/seq_tb_gate.vvp: bench/seq_tb.sv $(SEQ_BUILD)/cedtick_seq.v $(SEQ_MODEL)
	iverilog -g2012 -DGATE_LEVEL -I $(SEQ_BUILD) -o $@ bench/seq_tb.sv $(SEQ_MODEL) $(SEQ_MODELS)

seq-bench: $(SEQ_BUILD)/seq_tb_rtl.vvp $(SEQ_BUILD)/seq_tb_gate.vvp $(SEQ_PARAMETERS)
	vvp -n $(SEQ_BUILD)/seq_tb_rtl.vvp +cedtick_parameters=$(SEQ_PARAMETERS)
	vvp -n $(SEQ_BUILD)/seq_tb_gate.vvp +cedtick_parameters=$(SEQ_PARAMETERS)

flow:
	$(PYTHON) tools/flow.py

sim: seq
	$(PYTHON) tools/run.py sim --corner $(CORNER) --temp $(TEMP) --vdd $(VDD) --code $(CODE)

wake: seq
	$(PYTHON) tools/run.py wake --corner $(CORNER) $(if $(filter command line,$(origin TEMP)),--temp $(TEMP)) $(if $(filter command line,$(origin VDD)),--vdd $(VDD))

test: deps seq
	$(PYTHON) -m pytest -q tests

signoff: deps seq layout
	signoff run signoff/cedtick_timing.toml
	signoff run signoff/cedtick.toml

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout:
	mkdir -p build/layout
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/layout/pycache $(LAYOUT_PYTHON) layout/cedtick_timing.py build/layout/cedtick_timing.gds
	$(LAYOUT_PYTHON) layout/picture.py build/layout/cedtick_timing.gds doc/cedtick_timing.png

crossed: deps seq layout
	$(PYTHON) tools/crossed.py

# block runs of one corner on the schematic of every block, the parameter file and the model over all 128 codes
model: deps
	@test "$(SWEEP)" = codes || { echo "make model: SWEEP=$(SWEEP) is not known, the only sweep is SWEEP=codes" >&2; exit 1; }
	$(PYTHON) tools/model.py sweep --corner $(CORNER) --folder $(CURDIR)/build/model

datasheet: deps
	$(PYTHON) tools/datasheet.py

clean:
	rm -rf build
