SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := cdac sample_switch track_timing preamp isolation_stage strongarm_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists generated control tester logic flow layout lvs unit signoff test sine datasheet layout_plot clean crossings offset100 wires sine_long calibrate
all: generated netlists control tester layout lvs

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

# LAYOUT
# One script a drawn block. Each writes build/layout/BLOCK.gds and its log beside it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := comparator cdac sample_switch track_timing hokan_analog
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

# The DAC's site map comes from its schematic generator.
build/layout/cdac.gds: cells/cdac.py

# The analog core places the leaves from their boxes and labels.
LEAVES := cdac sample_switch track_timing comparator
build/layout/%.pins: build/layout/%.gds scripts/pins.py
	$${PYTHON_EXE:-$(PYTHON)} scripts/pins.py $< $@

build/layout/hokan_analog.gds: $(LEAVES:%=build/layout/%.gds) $(LEAVES:%=build/layout/%.pins)

# The schematics that LVS compares the layouts with. The analog core's leaves go in beneath it, and its
# estimated wires come out, because the drawn core has the wires themselves.
lvs: build/lvs/comparator.spice build/lvs/hokan_analog.spice

build/lvs/comparator.spice: build/xschem/preamp.spice build/xschem/isolation_stage.spice build/xschem/strongarm_latch.spice netlist/comparator.spice
	@mkdir -p build/lvs
	cat $^ > $@

CORE_LEAVES := build/xschem/cdac.spice build/xschem/sample_switch.spice build/xschem/track_timing.spice build/lvs/comparator.spice
build/lvs/hokan_analog.spice: $(CORE_LEAVES) netlist/hokan_analog.spice
	@mkdir -p build/lvs
	{ cat $(CORE_LEAVES); grep -v adc_wires netlist/hokan_analog.spice; } > $@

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

# CONTROL BENCHES
# The self-checking bench around the model and the reset test, compiled from the sources.
logic:
	bash benches/logic.sh

# BENCH TESTER
# The agreement bench runs this tester beside the control. Icarus can host only one simulation in an
# ngspice process, so the tester goes through Verilator. vlnggen names its library after a .v source,
# so the SystemVerilog file is handed over through a .v link.
tester: build/bench/agreement_tester.so build/bench/calibration_tester.so

build/bench/%_tester.so: benches/%_tester.sv
	@rm -rf build/bench/$*_tester && mkdir -p build/bench/$*_tester
	ln -s $(abspath $<) build/bench/$*_tester/$*_tester.v
	cd build/bench/$*_tester && ngspice vlnggen -- --top-module $*_tester $*_tester.v > vlnggen.log 2>&1
	@test -s build/bench/$*_tester/$*_tester.so || { tail -20 build/bench/$*_tester/vlnggen.log; exit 1; }
	mv build/bench/$*_tester/$*_tester.so $@

# CONTROL FLOW
flow:
	flow/run.sh build/flow

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The converter's configuration takes most of the time, so the others run one after another beside it.
signoff: all
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/logs
	@signoff run signoff/hokan.toml > build/logs/hokan.log 2>&1 & converter=$$!; status=0; \
	for config in $(filter-out signoff/hokan.toml,$(CONFIGS)); do \
	    echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	wait $$converter || status=1; \
	echo "== signoff run signoff/hokan.toml"; cat build/logs/hokan.log; exit $$status

test: unit signoff

# MAIN JOB
# One conversion of the default sine at tt, printing its codes and ENOB.
sine: all
	signoff sim signoff/hokan.toml sine --corner tt
	@echo "codes:"; tr '\n' ' ' < build/signoff/hokan.sim.sine/spec/sine/tt/sine_codes.txt; echo

# LONG SINE
# 256 conversions on transistors at three corners, outside CI (about 40 minutes each, run side by side).
SINE_LONG_CORNERS := tt ss_hot ff_cold
sine_long: all
	@mkdir -p build/sine_long
	@for corner in $(SINE_LONG_CORNERS); do echo $$corner; done | \
	    xargs -P 3 -I{} sh -c 'signoff sim sweeps/sine_long.toml sine_long --corner {} --out build/sine_long/{} \
	        > build/sine_long/{}.log 2>&1; echo "{}: exit $$?"'
	@for corner in $(SINE_LONG_CORNERS); do grep -h "^sine_long $$corner" build/sine_long/$$corner.log || echo "$$corner: no result"; done \
	    | tee build/sine_long/summary.txt

# CALIBRATION ON TRANSISTORS
# The calibration procedure on the whole converter at three corners side by side, outside CI. The
# whole procedure servos 39 codes, 78 us of simulated time, and ngspice covers about 0.6 us a minute
# here, so a corner takes over two hours; CALIBRATE_BENCH=calibrate_midscale takes about 40 minutes.
CALIBRATE_CORNERS := tt ss_hot ff_cold
CALIBRATE_BENCH ?= calibrate
calibrate: all
	@mkdir -p build/calibrate
	@for corner in $(CALIBRATE_CORNERS); do echo $$corner; done | \
	    xargs -P 3 -I{} sh -c 'signoff sim sweeps/calibration.toml $(CALIBRATE_BENCH) --corner {} --samples 0 \
	        --out build/calibrate/$(CALIBRATE_BENCH).{} > build/calibrate/$(CALIBRATE_BENCH).{}.log 2>&1; echo "{}: exit $$?"'
	@for corner in $(CALIBRATE_CORNERS); do grep -h "^$(CALIBRATE_BENCH) $$corner" build/calibrate/$(CALIBRATE_BENCH).$$corner.log \
	    || echo "$$corner: no result"; done | tee build/calibrate/$(CALIBRATE_BENCH).summary.txt

clean:
	rm -rf build

# CORE WIRES
# The leaves and the core are extracted by signoff, and the wiring between the leaves is what the core adds.
wires: layout lvs
	signoff extract signoff/hokan.toml cdac sample_switch track_timing comparator
	signoff extract signoff/hokan_core.toml hokan_analog
	$(PYTHON) scripts/core_wires.py build/extracted

# LAYOUT PLOT
layout_plot: layout
	$${PYTHON_EXE:-$(PYTHON)} scripts/plot_layout.py build/layout/comparator.gds doc/plots/comparator_layout.png pair
	$${PYTHON_EXE:-$(PYTHON)} scripts/plot_layout.py build/layout/cdac.gds doc/plots/cdac_layout.png groups
	$${PYTHON_EXE:-$(PYTHON)} scripts/plot_layout.py build/layout/sample_switch.gds doc/plots/sample_switch_layout.png
	$${PYTHON_EXE:-$(PYTHON)} scripts/plot_layout.py build/layout/track_timing.gds doc/plots/track_timing_layout.png
	$${PYTHON_EXE:-$(PYTHON)} scripts/plot_layout.py build/layout/hokan_analog.gds doc/plots/hokan_analog_layout.png

# DATASHEET PLOTS
# Written from the records of the last `signoff run signoff/hokan.toml`.
datasheet:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/hokan doc/plots

# CROSSINGS
# Each block's shortest bench at the crossing corners of sweeps/crossings.toml, outside CI.
# Every result, failures too, goes to build/crossings/summary.txt.
CROSSING_CORNERS := ss_cold_rc_low ff_hot_low_vdd_rc_low ff_hot_low_vdd_rc_high ff_cold_rc_high sf_cold_low_vdd fs_cold_low_vdd
CROSSING_BENCHES := switch track_order offset noise settling kickback residue dc
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo "$$bench $$corner"; done; done | \
	    xargs -P 4 -n 2 sh -c 'signoff sim sweeps/crossings.toml $$0 --corner $$1 --samples 0 --out build/crossings/$$0.$$1 \
	        > build/crossings/$$0.$$1.log 2>&1; echo "exit $$?" >> build/crossings/$$0.$$1.log'
	@for log in build/crossings/*.log; do echo "== $$log"; grep -E "^(row|[a-z_]+ [a-z_]+:)|exit|rror" $$log; done \
	    > build/crossings/summary.txt
	@cat build/crossings/summary.txt

# OFFSET IN 100 SAMPLES
# The comparator offset row uses 20 samples; this run shows its sigma over 100, outside CI.
offset100: all
	set -o pipefail; signoff sim signoff/hokan.toml offset --corner tt --samples 100 --out build/offset100 | tee build/offset100.log
