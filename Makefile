PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := foudra_delay_line foudra_phase_comp foudra_lo_buffer foudra_unit foudra_lo_gate
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check test signoff whole mismatch clean
all: netlists decoder layout model

# Leaf cells

netlists: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and may cut a netlist short when many start at
# once, so each run gets the project's own home and keeps its undo buffer in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem build/home/.xschem
	@echo "netlisting $*"
	cd xschem && HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || (echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; rm -f $@; exit 1)

# Tests and sign-off

check: test signoff

test:
	python3 -m pytest -v tests

# Every configuration in signoff/: the drawn array first, then the whole macro.
# A whole-circuit ngspice session with both arrays extracted holds about 2.2 GB, and the
# trim bench runs two at once, so seven runs hold at most eight sessions, about 17.5 GB.
signoff: all
	signoff run signoff/foudra_main_array.toml
	signoff run -j 7 signoff/foudra.toml

# The nominal circuit alone: one run of about 2.2 GB
whole: all
	signoff sim signoff/foudra.toml whole --corner tt --samples 0

# The six mismatch samples of the inl row, and the nominal run: seven runs of about 2.2 GB
# each, all at once
mismatch: all
	signoff sim signoff/foudra.toml whole --corner tt -j 7

clean:
	rm -rf build

# Real-number model
# The model and decoder benches compile it again in their own run folders; this
# build only checks that it compiles.

MODEL_SOURCES := model/foudra_model.sv model/foudra_model_table.sv

.PHONY: model
model: build/model/foudra_model.vvp

build/model/foudra_model.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -s foudra_model_table -o $@ $(MODEL_SOURCES)

# Decoder

PDK_ROOT ?= /opt/pdk
DECODER_DIR := build/decoder
DECODER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DECODER_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: decoder decoder-flow
decoder: $(DECODER_DIR)/foudra_decoder.spice $(DECODER_DIR)/foudra_decoder_cosim.spice

# The stock OpenROAD flow on sky130hd, about a minute; sign-off runs it as a bench
decoder-flow:
	python3 scripts/decoder_flow.py

$(DECODER_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib: $(DECODER_LIB)
	mkdir -p $(DECODER_DIR)
	ln -sf $(DECODER_LIB) $@

$(DECODER_DIR)/foudra_decoder.json $(DECODER_DIR)/foudra_decoder.v &: rtl/foudra_decoder.sv synth/foudra_decoder.ys $(DECODER_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l $(DECODER_DIR)/yosys.log -s synth/foudra_decoder.ys

$(DECODER_DIR)/foudra_decoder.spice: $(DECODER_DIR)/foudra_decoder.json scripts/yosys_to_spice.py $(DECODER_KIT)
	python3 scripts/yosys_to_spice.py $< $(DECODER_KIT) $@

# The whole-circuit decks run the synthesised netlist in co-simulation, compiled by
# Verilator from the kit's functional cell models, with the enable drivers still
# transistors. vlnggen names the library after its first source and writes it into the
# folder it runs in.
DECODER_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

$(DECODER_DIR)/foudra_decoder_cosim.so: spice/foudra_decoder_cosim.v $(DECODER_DIR)/foudra_decoder.v
	cd $(DECODER_DIR) && ngspice vlnggen -- -Wno-fatal -DFUNCTIONAL -DUNIT_DELAY= \
	    $(CURDIR)/spice/foudra_decoder_cosim.v $(CURDIR)/$(DECODER_DIR)/foudra_decoder.v \
	    $(DECODER_MODELS)/primitives.v $(DECODER_MODELS)/sky130_fd_sc_hd.v > vlnggen.log 2>&1 \
	    || (tail -20 vlnggen.log; exit 1)
	@test -s $@ || (echo "vlnggen wrote no $@ (see $(DECODER_DIR)/vlnggen.log)"; exit 1)

$(DECODER_DIR)/foudra_decoder_cosim.spice: spice/foudra_decoder_cosim.spice.in $(DECODER_DIR)/foudra_decoder_cosim.so
	sed 's#@LIBRARY@#$(abspath $(DECODER_DIR))/foudra_decoder_cosim.so#' $< > $@

# Trim search
# The full search runs code 35 at every trim code, so it runs here, in four
# ngspice sessions of about 2.9 GB at once, and CI only checks the recorded
# code's neighbours.

TRIM_OUT := build/signoff/trim_search

# signoff sim also exits 1 when trim_recorded misses, which is what a new best
# code looks like, so the record step decides: it takes only a complete search.
.PHONY: trim
trim: all
	signoff sim signoff/foudra.toml trim --corner tt --samples 0 --out $(TRIM_OUT) -D trim_search=full -D trim_sessions=4 \
	    || echo "signoff sim reported a missed row or a failed run"
	python3 scripts/trim.py record $(TRIM_OUT)/spec/trim/tt/command.log

# Crossed corners
# Outside CI. Each crossing gets a signoff sim of its own, so that signoff's
# table gives the status of every row there, with two benches at a time;
# make -j N runs N crossings at once. signoff sim exits 1 on a missed row as
# on a failed run, so every crossing runs and keeps its exit status, the table
# is written, and then the target fails.

CROSSED_CONFIG := crossed/foudra_crossed.toml
CROSSED_OUT := build/crossed
CROSSED_JOBS ?= 2
CROSSED_LIST = python3 -c 'import sys, tomllib; print(" ".join(item["name"] for item in tomllib.load(open(sys.argv[1], "rb"))[sys.argv[2]]))' $(CROSSED_CONFIG)
CROSSINGS = $(shell $(CROSSED_LIST) corner)

.PHONY: crossed $(CROSSINGS:%=crossing-%)
crossed: $(CROSSINGS:%=crossing-%)
	status=0; \
	for corner in $(CROSSINGS); do \
	    [ "$$(cat $(CROSSED_OUT)/$$corner.status)" = 0 ] || status=1; \
	done; \
	python3 scripts/crossed_table.py $(CROSSED_CONFIG) $(CROSSED_OUT) doc/crossed_corners.rst \
	    --command "make crossed" || status=1; \
	exit $$status

$(CROSSINGS:%=crossing-%): crossing-%: all
	@mkdir -p $(CROSSED_OUT)
	@rm -f $(CROSSED_OUT)/$*.status
	@echo "crossing $*"
	signoff sim $(CROSSED_CONFIG) $$($(CROSSED_LIST) bench) --corner $* --samples 0 -j $(CROSSED_JOBS) \
	    --out $(CROSSED_OUT)/$* > $(CROSSED_OUT)/$*.log 2>&1; echo $$? > $(CROSSED_OUT)/$*.status
	@cat $(CROSSED_OUT)/$*.log

# Main array layout
# Magic runs in a fresh folder of its own, because it would read a stale .mag there in
# place of a cell that the script draws.

LAYOUT_DIR := build/layout

.PHONY: layout
layout: $(LAYOUT_DIR)/foudra_main_array.gds

$(LAYOUT_DIR)/foudra_main_array.gds: layout/foudra_main_array.tcl
	@rm -rf $(LAYOUT_DIR)/magic
	@mkdir -p $(LAYOUT_DIR)/magic
	@echo "drawing foudra_main_array"
	cd $(LAYOUT_DIR)/magic && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
	    ../../../layout/foudra_main_array.tcl < /dev/null > ../magic.log 2>&1
	@test -s $(LAYOUT_DIR)/magic/foudra_main_array.gds || (echo "magic wrote no GDS (see $(LAYOUT_DIR)/magic.log)"; exit 1)
	mv $(LAYOUT_DIR)/magic/foudra_main_array.gds $@
	@grep '^unit cell\|^array' $(LAYOUT_DIR)/magic.log

# Datasheet plots and results table
# From the output folder of a sign-off run; matplotlib comes from requirements-plots.txt.

DATASHEET_RUN ?= build/signoff/foudra
DATASHEET_LABEL ?= $(error give DATASHEET_LABEL, the run that made DATASHEET_RUN)

.PHONY: datasheet
datasheet:
	python3 scripts/datasheet_plots.py $(DATASHEET_RUN) doc --label "$(DATASHEET_LABEL)"
	python3 scripts/results_table.py $(DATASHEET_RUN) doc/datasheet_results.rst --label "the $(DATASHEET_LABEL)"
