SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := cdac sample_switch track_timing preamp isolation_stage strongarm_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists generated control unit signoff test sine offset_mismatch datasheet clean
all: generated netlists control

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# GENERATED SCHEMATICS
# A committed schematic written by a script must be exactly what the script writes now.
GENERATED := cdac sample_switch track_timing
generated:
	@mkdir -p build/generated
	@for cell in $(GENERATED); do \
	    $(PYTHON) cells/$$cell.py build/generated || exit 1; \
	    cmp build/generated/$$cell.sch cells/$$cell.sch && cmp build/generated/$$cell.sym cells/$$cell.sym || exit 1; \
	done

# CONTROL
control: build/rtl/sar_control.vvp build/synth/sar_control_gates.spice

build/rtl/sar_control.vvp: rtl/sar_control.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

build/synth/sar_control.v: rtl/sar_control.sv scripts/synth_control.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log -c scripts/synth_control.tcl

build/synth/sar_control_gates.spice: build/synth/sar_control.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $@

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

# MAIN JOB
# One conversion of the default sine at tt, printing its codes and ENOB.
sine: all
	signoff sim signoff/hokan.toml sine --corner tt
	@echo "codes:"; tr '\n' ' ' < build/signoff/hokan.sim.sine/spec/sine/tt/sine_codes.txt; echo

# COMPARATOR OFFSET
# The offset bench at tt over 100 mismatch samples, beyond the 20 that the row holds.
offset_mismatch: all
	signoff sim signoff/hokan.toml offset --corner tt --samples 100 --out build/signoff/offset_mismatch

clean:
	rm -rf build

# DATASHEET PLOTS
# Written from the records of the last `signoff run signoff/hokan.toml`.
datasheet:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/hokan doc/plots
