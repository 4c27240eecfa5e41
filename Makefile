PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE

LEAVES := bandgap bias trim_divider comparator level_shifter
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SEQUENCER := build/rtl/wakeup_sequencer.spice
COSIM := build/rtl/wakeup_sequencer.vvp
LAYOUT := build/layout/sense_core.gds
CORE_NETLIST := build/layout/sense_core.spice
MODEL := build/model/taut_rail.osdi
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists rtl layout rules model flow model-records datasheet test unit signoff run hysteresis-codes bandgap-mismatch startup-mismatch crossings error-budget clean

all: netlists rtl layout model

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so the netlist is checked for its subcircuit
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

rtl: $(SEQUENCER) $(COSIM)

layout: $(LAYOUT) $(CORE_NETLIST)

model: $(MODEL)

# the behavioural model, which the model bench loads with pre_osdi
$(MODEL): model/taut_rail.va
	@mkdir -p $(@D)
	openvaf $< -o $@

$(LAYOUT): layout/sense_core.tcl
	$(MAGIC) layout/sense_core.tcl

# the netlist that every bench simulates: Magic's, through signoff, less the
# resistor bodies that the kit's models already hold
$(CORE_NETLIST): $(LAYOUT) $(NETLISTS) layout/resistor_bodies.tcl
	signoff extract signoff/sense_core.toml -D core_netlist= --out build/signoff/sense_core_magic sense_core
	tclsh layout/resistor_bodies.tcl build/extracted/sense_core.spice $@

# LU.b and the wide-metal spacing, measured apart from the kit's deck
rules: $(LAYOUT) $(CORE_NETLIST)
	tclsh layout/rules.tcl $(LAYOUT) sense_core
	tclsh layout/string_taps.tcl $(CORE_NETLIST)

# the sequencer through the kit's stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

build/rtl/wakeup_sequencer.json: rtl/wakeup_sequencer.sv rtl/synth.ys
	@mkdir -p $(@D)
	yosys -q -l build/rtl/yosys.log -s rtl/synth.ys

$(SEQUENCER): build/rtl/wakeup_sequencer.json tcl/netlist_spice.tcl
	tclsh tcl/netlist_spice.tcl $< $@

# the same cells as Icarus code, for d_cosim in the analog benches
build/rtl/wakeup_sequencer_cells.v: build/rtl/wakeup_sequencer.json rtl/cosim.ys
	yosys -q -s rtl/cosim.ys

$(COSIM): build/rtl/wakeup_sequencer_cells.v benches/sequencer_cosim.v
	iverilog -g2012 -o $@ -s sequencer_cosim benches/sequencer_cosim.v $<

# what CI runs: the Tcl tests, then sign-off on every configuration
test: all
	tclsh tests/all.tcl
	tclsh layout/rules.tcl $(LAYOUT) sense_core
	tclsh layout/string_taps.tcl $(CORE_NETLIST)
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	$(MAKE) model-records
	@mkdir -p build/datasheet && cp doc/sense_core_layout.png build/datasheet/
	tclsh doc/datasheet.tcl -out build/datasheet build/signoff/taut_rail "the CI run of this commit"
	@echo "signoff/pending:"; cat signoff/pending

unit:
	tclsh tests/all.tcl

# the whole circuit at the typical corner
run: all
	signoff sim signoff/taut_rail.toml cycle --corner tt

clean:
	rm -rf build

# recorded runs, outside CI
hysteresis-codes: all
	@for corner in ss_cold ss_hot ff_cold ff_hot; do signoff sim signoff/taut_rail.toml hysteresis_codes --corner $$corner --out build/hysteresis_codes/$$corner || exit 1; done

bandgap-mismatch: netlists
	tclsh benches/bandgap_mismatch.tcl

# ready over mismatch at the slowest corner for its current check
startup-mismatch: all
	signoff sim signoff/taut_rail.toml startup --corner ss_cold --samples 8 --out build/startup_mismatch

# every bench once, without mismatch, at each crossing of benches/crossings.toml
CROSSINGS := ss_hot_3v6 ss_cold_3v6 ff_cold_3v0 ff_hot_3v0 ss_cold_passives_bcs ss_hot_passives_bcs ff_cold_passives_wcs ff_hot_passives_wcs
CROSSING_BENCHES := loop recovery vcore_ramp delay drift step psrr supply ramp ripple wake stress startup trip slowramp cycle

crossings: all
	@for corner in $(CROSSINGS); do signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 6 --out build/crossings/$$corner > build/crossings_$$corner.log 2>&1; echo "$$corner: exit $$?"; done

# the model's records at the five corners, gathered for the datasheet's plots
RECORD_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

model-records: all
	@mkdir -p build/model_records
	@pids=""; for corner in $(RECORD_CORNERS); do \
	    signoff sim signoff/taut_rail.toml model_records --corner $$corner --samples 0 --out build/model_records/$$corner > build/model_records/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then tail -n 5 build/model_records/*.log; exit 1; fi
	tclsh model/records.tcl collect build/model_records $(RECORD_CORNERS)

# the datasheet and its plots from the last sign-off run, named by RUN
datasheet:
	@test -n "$(RUN)" || { echo "name the sign-off run: make datasheet RUN='run X, the CI run of commit 7713694'"; exit 1; }
	tclsh doc/datasheet.tcl build/signoff/taut_rail "$(RUN)"

# nominal trip runs at the five corners, then the budget page from the
# mismatch samples of the last sign-off run, named by RUN
error-budget: all
	@test -n "$(RUN)" || { echo "name the sign-off run: make error-budget RUN='run P'"; exit 1; }
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do signoff sim signoff/taut_rail.toml trip --corner $$corner --samples 0 --out build/error_budget/$$corner > /dev/null || exit 1; done
	tclsh tcl/error_budget.tcl build/signoff/taut_rail build/error_budget "$(RUN)" > build/error_budget.rst
	mv build/error_budget.rst doc/error_budget.rst
