PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
CORNER ?= tt
ARGS ?=
BENCHES := chain delay level offset trim startup

.PHONY: all seq test signoff ci clean $(addprefix sim-,$(BENCHES))

all: seq

seq: build/seq/stab_seq.spice

build/seq/stab_seq.v: rtl/stab_seq.sv syn/stab_seq.tcl
	mkdir -p build/seq
	LIBERTY=$(LIBERTY) OUT=$@ TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c syn/stab_seq.tcl

build/seq/stab_seq.spice: build/seq/stab_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

test: seq
	$(PYTHON) -m pytest -q tests

$(addprefix sim-,$(BENCHES)): sim-%: seq
	signoff sim signoff/stab.toml $* --corner $(CORNER) $(ARGS)

signoff: seq
	signoff run signoff/stab.toml

ci:
	bash .ci/run

clean:
	rm -rf build
