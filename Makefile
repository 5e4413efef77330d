PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK PDK_ROOT

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := ps_cell loop_or loop_and bias ramp comparator
NETLISTS := $(LEAVES:%=build/%.spice)
RTL := rtl/sequencer_cosim.sv rtl/sequencer.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist rtl layout layout-png plots test logic-test model-test flow host-constant reading mode-change core-ratio agreement-record sequencer-current crossings check clean

all: netlist rtl layout

netlist: $(NETLISTS)

rtl: build/sequencer.vvp

# xschem leaves the top-level .subckt commented out, so it is restored here
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/$*.raw.spice > $@
	rm -f build/$*.raw.spice

# drawn core
CORE_LEAVES := build/ps_cell.spice build/loop_or.spice build/loop_and.spice
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/tdc_core.gds build/tdc_core_lvs.spice build/tdc_core_pex.spice

build/tdc_core.gds: layout/tdc_core.tcl $(CORE_LEAVES)
	@mkdir -p build/magic
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tdc_core.tcl < /dev/null
	@test -s $@

# the drawn core replaces the estimated wire loads C1 and C2 of each leaf
build/tdc_core_lvs.spice: $(CORE_LEAVES) spice/tdc_core.spice
	sed -e '/^C[12] /d' $(CORE_LEAVES) spice/tdc_core.spice > $@

# the benches of the macro simulate this extraction, with the fingers merged
build/tdc_core_pex.spice: build/tdc_core.gds build/tdc_core_lvs.spice layout/extract.tcl layout/merge_fingers.py
	cd build/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null > extract.log
	python3 layout/merge_fingers.py build/magic/tdc_core_flat.spice build/tdc_core_lvs.spice tdc_core $@

layout-png: doc/tdc_core_layout.png

doc/tdc_core_layout.png: build/tdc_core.gds layout/tdc_core_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/tdc_core_png.py

# datasheet curves from the run folders of a signoff run, which must be complete
RUNS ?= build/signoff/sensor/spec

plots: doc/timing.png
	python3 doc/plots.py $(RUNS)

doc/timing.png: doc/plots.py rtl/sequencer.sv
	python3 doc/plots.py --timing-only

build/sequencer.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -o $@ $(RTL)

# project tests
test: logic-test model-test

model-test:
	python3 -m pytest -q tests

logic-test:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/tb_sequencer.vvp tests/logic/tb_sequencer.sv tests/logic/loop_model.sv rtl/sequencer.sv
	vvp -n build/logic/tb_sequencer.vvp

# the sequencer through the stock OpenROAD flow, into build/flow
flow:
	flow/run.sh

# one reading of the macro at the typical corner and 27 C
reading: all
	signoff sim signoff/sensor.toml macro --corner tt --at temp=27 --at vref=0.4 --out build/reading

# the host's quadratic term, fitted to the thermometer bench's run at tt
host-constant:
	signoff sim signoff/sensor.toml thermometer --corner tt --out build/host_constant
	python3 -m model.host_constant build/host_constant/spec/thermometer/tt/thermometer.json

# records outside CI
mode-change: all
	signoff sim signoff/sensor.toml macro --corner tt --at temp=27 --at vref=0.4 --at dip=1 --out build/mode_change

core-ratio: all
	signoff sim signoff/sensor.toml core_ratio --corner tt,ss_cold,ff_hot --at temp=-40,125 --out build/core_ratio

# the agreement bench's conversions at two widths that no model rule was chosen on;
# signoff sim ends non-zero here because the record prints no code_error_lsb for
# model_agreement, so the table, which fails on a corner without its record, decides
agreement-record: all
	-AGREEMENT_RECORD_NS=4.2,9.6 signoff sim signoff/sensor.toml agreement --corner tt,ss_cold,ff_hot --out build/agreement_record
	python3 -m model.agreement_record build/agreement_record/spec/agreement

# the routed sequencer's current in transistors over one reading at tt and 27 C,
# about an hour of CPU
sequencer-current:
	signoff sim signoff/records/sequencer.toml sequencer_current --out build/sequencer_current

crossings: all
	signoff sim signoff/crossings.toml shrink startup frontend pulse --corner sf,fs,ff_low,ss_bcs,ss_high,ff_wcs --at temp=-40,125 --out build/crossings

# the configurations run side by side, each with its own log, which is printed whole
check: all test
	@mkdir -p build/check; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat build/check/$$name.log; \
	  test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	echo "Charge of each valid reading from en to valid, by block (macro bench):"; \
	charges=0; for log in build/signoff/sensor/spec/macro/*/run.log; do \
	  if grep -q '^charge_supply_pc = ' $$log; then \
	    charges=1; echo "$$(basename $$(dirname $$log)):"; \
	    grep -E '^(charge_[a-z]+_pc|core_fc_transit) = ' $$log; \
	  fi; \
	done; test $$charges = 1 || { echo "no macro run printed its charge"; status=1; }; \
	echo "CPU time of the benches:"; python3 doc/run_times.py build/signoff || status=1; \
	exit $$status

clean:
	rm -rf build
