PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
CORNER ?= tt
ARGS ?=
BENCHES := chain delay level offset trim startup filter shift
CROSSING_BENCHES := startup filter delay trim
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_rchigh_low,ff_hot_rchigh_high,ss_cold_rclow_low,ss_cold_rclow_high,ss_cold_rchigh_high

.PHONY: all seq layout test signoff crossings mismatch ci clean $(addprefix sim-,$(BENCHES))

all: seq layout

seq: build/seq/stab_seq.spice

build/seq/stab_seq.v: rtl/stab_seq.sv syn/stab_seq.tcl
	mkdir -p build/seq
	LIBERTY=$(LIBERTY) OUT=$@ TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c syn/stab_seq.tcl

build/seq/stab_seq.spice: build/seq/stab_seq.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py $< $(HD)/spice/sky130_fd_sc_hd.spice $@

LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/stab_*.py))

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.py layout/primitives.py spice/%.spice
	$(PYTHON) layout/$*.py

# the datasheet's pictures of the drawn leaves
.PHONY: layout-png
layout-png: layout
	for cell in $(patsubst build/gds/%.gds,%,$(LAYOUTS)); do $(PYTHON) scripts/layout_png.py $$cell; done

test: seq
	$(PYTHON) -m pytest -q tests

$(addprefix sim-,$(BENCHES)): sim-%: seq layout
	signoff sim signoff/stab.toml $* --corner $(CORNER) $(ARGS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: seq layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: seq layout
	signoff sim corners/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/crossings

# fixed-seed mismatch of the start-up and the chain, outside CI
mismatch: seq layout
	signoff sim signoff/stab.toml startup --corner ss_cold,ff_hot --samples 10 --out build/mismatch/startup
	signoff sim corners/crossings.toml startup --corner ff_hot_rchigh_low --samples 10 --out build/mismatch/startup_crossing
	signoff sim signoff/stab.toml chain --corner ff_hot --samples 5 --out build/mismatch/chain_ff_hot
	signoff sim signoff/stab.toml chain --corner ss_cold --samples 3 --out build/mismatch/chain_ss_cold

# the offset before trim by device: slopes from a nominal run, spreads from 100 fixed-seed samples, outside CI
.PHONY: offset-parts
offset-parts: seq
	signoff sim signoff/stab.toml offset_parts --corner tt --schematic --at thr_mv=10,50 --out build/offset_parts/nominal
	signoff sim signoff/stab.toml offset_parts --corner tt --schematic --samples 100 --at parts=0 --at thr_mv=10,50 \
		--out build/offset_parts/samples
	for thr in 10 50; do \
		$(PYTHON) scripts/offset_parts.py --nominal build/offset_parts/nominal/spec/offset_parts/tt_thr_mv_$$thr.0/run.log \
			--samples build/offset_parts/samples/spec/offset_parts/tt_parts_0.0_thr_mv_$$thr.0_sample_*/run.log; \
	done

# long records on the model at each corner, and the datasheet curves, outside CI
.PHONY: records curves fs-opening
MODEL_PARAMS := build/model/spec/model

$(MODEL_PARAMS)/tt/params.txt: | seq layout
	signoff sim signoff/stab.toml model --corner tt,ss_cold,ff_hot --out build/model

records: $(MODEL_PARAMS)/tt/params.txt
	$(PYTHON) -m stab.records --params $(MODEL_PARAMS) --out build/records

# a 200 mV hit peaking as fast-settle opens, on the model at each corner
fs-opening: $(MODEL_PARAMS)/tt/params.txt
	$(PYTHON) -m stab.opening --params $(MODEL_PARAMS) --out build/opening

build/curves/trim/spec/trim/tt/run.log: | seq layout
	signoff sim signoff/stab.toml trim --corner tt --out build/curves/trim

build/curves/chain/spec/chain/tt_thr_mv_50/chain.dat: | seq layout
	signoff sim signoff/stab.toml chain --corner tt --out build/curves/chain

curves: build/curves/trim/spec/trim/tt/run.log build/curves/chain/spec/chain/tt_thr_mv_50/chain.dat
	$(PYTHON) scripts/curves.py --records build/records --trim build/curves/trim/spec/trim \
		--chain build/curves/chain/spec/chain/tt_thr_mv_50 --doc doc

# the sequencer: its ORFS flow (slow and fast corners, about 100 s), its reset test and its logic bench
.PHONY: flow reset logic
flow:
	bash flow/run.sh build/flow

reset: seq
	$(PYTHON) -m stab.reset --dir build/reset

logic: seq
	$(PYTHON) -m stab.logic --dir build/logic

ci:
	bash .ci/run

clean:
	rm -rf build

# baseline shift against hit width at tt, the shift bench beside the model, outside CI
.PHONY: shift-widths
WIDTHS := build/widths

shift-widths: | seq layout
	signoff sim signoff/stab.toml shift --corner tt --at height=0.1 --at width=0.1u,0.3u,1u,2u \
		--at period=100u,10u -j 2 --out $(WIDTHS)/shift
	signoff sim signoff/stab.toml model --corner tt --out $(WIDTHS)/model
	$(PYTHON) -m stab.widths --transistor $(WIDTHS)/shift/spec/shift \
		--params $(WIDTHS)/model/spec/model/tt/params.txt --out $(WIDTHS)/table
