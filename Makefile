PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CELLS := foudra_delay_line foudra_lo_buffer foudra_unit
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check test signoff whole clean
all: netlists decoder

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

signoff: all
	signoff run signoff/foudra.toml

whole: all
	signoff sim signoff/foudra.toml whole --corner tt

clean:
	rm -rf build

# Decoder

PDK_ROOT ?= /opt/pdk
DECODER_DIR := build/decoder
DECODER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DECODER_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: decoder
decoder: $(DECODER_DIR)/foudra_decoder.spice

$(DECODER_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib: $(DECODER_LIB)
	mkdir -p $(DECODER_DIR)
	ln -sf $(DECODER_LIB) $@

$(DECODER_DIR)/foudra_decoder.json $(DECODER_DIR)/foudra_decoder.v &: rtl/foudra_decoder.sv synth/foudra_decoder.ys $(DECODER_DIR)/sky130_fd_sc_hd__tt_025C_1v80.lib
	TMPDIR=/tmp yosys -q -l $(DECODER_DIR)/yosys.log -s synth/foudra_decoder.ys

$(DECODER_DIR)/foudra_decoder.spice: $(DECODER_DIR)/foudra_decoder.json scripts/yosys_to_spice.py $(DECODER_KIT)
	python3 scripts/yosys_to_spice.py $< $(DECODER_KIT) $@
