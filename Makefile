# omegaxl

PYTHON ?= python3
CONFIG := signoff/omegaxl.toml
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: all sim ripple wake layout extract model sndr datasheet check test signoff clean

all: build/sensor.osdi build/sequencer.spice build/channel_logic.vvp

build:
	mkdir -p build

build/sensor.osdi: benches/sensor.va | build
	openvaf $< -o $@

build/sequencer_syn.v: rtl/sequencer.sv flow/synth.tcl | build
	LIBERTY=$(LIBERTY) yosys -q -l build/synth.log -c flow/synth.tcl

build/channel_logic.vvp: rtl/sequencer.sv benches/channel_logic.sv | build
	iverilog -g2012 -s channel_logic -o $@ $^

build/sequencer.spice: build/sequencer_syn.v flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Channel at the typical corner
sim: all
	signoff sim $(CONFIG) channel --corner tt

# Channel with and without supply ripple at every corner
ripple: all
	signoff sim $(CONFIG) channel

wake: all
	signoff sim $(CONFIG) wake

layout extract model sndr datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@false

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

clean:
	rm -rf build
