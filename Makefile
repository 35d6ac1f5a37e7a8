# sawyer-clock build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/xschem
CELLS := $(basename $(notdir $(wildcard cells/*.sch cells/*.spice)))
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf cell. xschem comments out the top .subckt lines unless lvs_netlist is set,
# and lvs_netlist drops the junction areas, so the comment marks are taken off here instead.
$(NETLIST_DIR)/%.spice: cells/%.sch
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(NETLIST_DIR) -N $*.spice $< >$(NETLIST_DIR)/$*.log 2>&1 || { cat $(NETLIST_DIR)/$*.log; exit 1; }
	@sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends$$/.ends/' $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# A cell written as a SPICE subcircuit by hand is its own netlist
$(NETLIST_DIR)/%.spice: cells/%.spice
	@mkdir -p $(NETLIST_DIR)
	@echo "netlist $*"
	@cp $< $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# Draw each cell that has a script under layout/, into build/layout
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: layout
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@echo "layout $*"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< >$*.log 2>&1 </dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "$@ not written"; exit 1; }

clean:
	rm -rf build

# Benches while designing, one corner at a time
CORNER ?= tt

.PHONY: setup test loop vco pfdcp outdiv model startup logic cpu-time model-params signoff

# Install the Python packages that the benches and tests import
setup:
	python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest numpy

test: setup netlist
	python3 -m pytest -q tests

# The loop at one corner. signoff sim exits non-zero when a row that the bench feeds is open,
# so the target succeeds when the bench itself finished, which it marks by writing its figures
# into its run folder.
loop: setup netlist
	rm -rf build/loop
	-signoff sim signoff/pll.toml loop --corner $(CORNER) --out build/loop
	@test -s build/loop/spec/loop/$(CORNER)/figures.txt || { echo "loop bench did not finish at $(CORNER)"; exit 1; }
	@echo "loop bench finished at $(CORNER): build/loop/spec/loop/$(CORNER)"

vco pfdcp outdiv model startup: setup netlist
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# The logic's benches simulate RTL, so they run once, at tt
logic: setup
	signoff sim signoff/pll.toml logic --corner tt

# Time the whole loop bench at tt, sub-benches included, and rewrite the loop's part of
# runs/cpu_time.md, which keeps its section of the other benches. FARM_NGSPICE=0 selects the
# stock ngspice build, which CI runs. --at temp=27 keeps signoff sim from also running the
# -40 °C row, whose run would write the record as well. signoff sim may exit non-zero while a
# row that the bench feeds is open, so the record itself is the test: it must name this run's
# folder and be newer than the run.
CPU_TIME_RUN := build/cpu-time/spec/loop/tt_temp_27.0

cpu-time: setup netlist
	rm -rf build/cpu-time
	-FARM_NGSPICE=0 LOOP_CPU_RECORD=$(CURDIR)/runs/cpu_time.md signoff sim signoff/pll.toml loop --corner tt --at temp=27 --out build/cpu-time
	@grep -q "$(CPU_TIME_RUN)" runs/cpu_time.md && test runs/cpu_time.md -nt $(CPU_TIME_RUN)/command.log.cmd || { echo "cpu-time: no record written"; exit 1; }

# Write the loop model's parameter file for each corner from the model bench at that corner.
# signoff sim exits non-zero while a row of the model bench is open, so each run is judged by
# the bench's own last line instead.
model-params: setup netlist
	@for corner in tt ss ff; do \
	  rm -rf build/model-params/$$corner; \
	  signoff sim signoff/pll.toml model --corner $$corner --samples 0 -j 1 --out build/model-params/$$corner; \
	  run=build/model-params/$$corner/spec/model/$$corner; \
	  grep -q "^model checks passed at $$corner" $$run/command.log || { echo "model bench failed at $$corner"; exit 1; }; \
	  cp $$run/pll_model.par model/params/$$corner.par; \
	done

signoff: setup netlist
	signoff run signoff/outdiv.toml
	signoff run signoff/pll.toml

# The six mode changes at each divide-by-3 phase, with the mode bits skewed by 0 and 300 ps, and a
# reset with the oscillator running at each phase in each mode, at one corner, into that corner's
# section of runs/mode_changes.md. The signoff sim run of the outdiv bench writes the corner's header
# and start-up file and finds each mode's rest, where the cases start, and may exit non-zero while a
# row that it feeds is open, so the record is judged by the runner. CASES picks cases by name
# (CASES=r2_p0,m31_*) and RECORD writes elsewhere, which a run of a few cases should.
CHANGE_TEMP = $(or $(TEMP),$(CORNER_TEMP_$(CORNER)))
MODE_CHANGES = build/mode-changes/$(CORNER)_$(CHANGE_TEMP)$(if $(VDD),_$(VDD))
RECORD ?= runs/mode_changes.md

.PHONY: mode-changes
mode-changes: setup netlist
	rm -rf $(MODE_CHANGES)
	-signoff sim signoff/pll.toml outdiv --corner $(CORNER) --at temp=$(CHANGE_TEMP) $(AT_VDD) --samples 0 -j 1 --out $(MODE_CHANGES)/duty
	python3 benches/outdiv.py --mode-changes $(MODE_CHANGES) --corner $(CORNER) --temp $(CHANGE_TEMP) --vdd $(RUN_VDD) --record $(RECORD) $(if $(CASES),--cases $(CASES))

# One case of each change and each reset in every mismatch sample of one corner (SAMPLES of them), each
# from that sample's own rests, into that corner's sample sections of the record, eight samples at a time
MODE_SAMPLES := build/mode-changes/$(CORNER)_samples
SAMPLES ?= 10

.PHONY: mode-changes-samples
mode-changes-samples: setup netlist
	rm -rf $(MODE_SAMPLES)
	-signoff sim signoff/pll.toml outdiv --corner $(CORNER) --samples $(SAMPLES) -j 8 --out $(MODE_SAMPLES)/duty
	seq 1 $(SAMPLES) | xargs -P 8 -I{} python3 benches/outdiv.py --mode-changes $(MODE_SAMPLES) --corner $(CORNER) --sample {} --jobs 1 --record $(RECORD)

# The output stage's start on the whole pll at one corner, with fbdiv released by rstb 256 ns after
# en and the stage held by stage_rstb until 1024 ns, a stand-in for the end of the band search, into
# that corner's section of runs/output_stage_start.md. The signoff sim run of the startup bench
# writes the corner's header and start-up file, and may exit non-zero while a row that it feeds is
# open, so the record is written by the start run itself.
STAGE_START := build/stage-start/$(CORNER)

.PHONY: stage-start
stage-start: setup netlist
	rm -rf $(STAGE_START)
	-signoff sim signoff/pll.toml startup --corner $(CORNER) --samples 0 -j 1 --out $(STAGE_START)/base
	python3 benches/startup.py --stage-start $(STAGE_START) --corner $(CORNER) --record runs/output_stage_start.md

# Settling of the duty-cycle corrector at one corner, after reset in each mode and after each of the
# six mode changes, into that corner's section of runs/dcc_settling.md. The signoff sim run writes
# the corner's header and start-up file and may exit non-zero while a row that it feeds is open.
# The corner's own temperature as --at keeps signoff sim from also running the crossing rows.
SETTLING := build/settling/$(CORNER)
CORNER_TEMP_tt := 27
CORNER_TEMP_ss := 125
CORNER_TEMP_ff := -40
# Each corner's own supply, given to signoff sim with its temperature, so that it runs that one condition
# and not also the supply of the crossing rows
CORNER_VDD_tt := 1.8
CORNER_VDD_ss := 1.71
CORNER_VDD_ff := 1.89
RUN_VDD = $(or $(VDD),$(CORNER_VDD_$(CORNER)))
AT_VDD = --at vdd=$(RUN_VDD)

.PHONY: settling
settling: setup netlist
	rm -rf $(SETTLING)
	-signoff sim signoff/pll.toml outdiv --corner $(CORNER) --at temp=$(CORNER_TEMP_$(CORNER)) $(AT_VDD) --samples 0 -j 1 --out $(SETTLING)/duty
	python3 benches/outdiv.py --settling $(SETTLING) --corner $(CORNER) --record runs/dcc_settling.md

# Duty and swing of every mode against a held trim at one corner and temperature (TEMP, the corner's
# own unless given, so TEMP=-40 with CORNER=ss is slow and cold), and divide by 1 within 0.3 V of its
# rest with the estimate and with 1.5 times it, into that section of runs/dcc_range.md. It exits
# non-zero when a divide-by-1 cycle in that window misses 10% or 90% of the supply.
RANGE_TEMP = $(or $(TEMP),$(CORNER_TEMP_$(CORNER)))
TRIM_RANGE = build/dcc-range/$(CORNER)_$(RANGE_TEMP)

.PHONY: dcc-range
dcc-range: setup netlist
	rm -rf $(TRIM_RANGE)
	-signoff sim signoff/pll.toml outdiv --corner $(CORNER) --at temp=$(RANGE_TEMP) $(AT_VDD) --samples 0 -j 1 --out $(TRIM_RANGE)/duty
	python3 benches/outdiv.py --trim-range $(TRIM_RANGE) --corner $(CORNER)

# Duty of every mode over 30 mismatch samples at one corner, into runs/duty_spread.md. signoff sim
# exits non-zero while a row that the bench feeds is open, so the record is written from the runs.
DUTY_SPREAD := build/duty-spread/$(CORNER)

.PHONY: duty-spread
duty-spread: setup netlist
	rm -rf $(DUTY_SPREAD)
	-signoff sim signoff/pll.toml outdiv --corner $(CORNER) --at temp=$(CORNER_TEMP_$(CORNER)) --samples 30 -j 4 --out $(DUTY_SPREAD)
	python3 benches/outdiv.py --spread $(DUTY_SPREAD) --corner $(CORNER)

# Wiring sweep of the output stage's schematic at one corner and temperature (TEMP, the corner's own
# unless given, so TEMP=-40 with CORNER=ss is slow and cold): every mode at rest with the estimate
# and with 1.5 times it, and the dividers' count with 1.5 times it at 4.5 GHz at ss or at the
# oscillator's highest frequency at ff, into that corner's section of runs/outstage_wiring.md. The
# signoff sim run writes the corner's header and start-up file, and may exit non-zero while a row
# that it feeds is open, so the record is written by the sweep itself.
SWEEP_TEMP = $(or $(TEMP),$(CORNER_TEMP_$(CORNER)))
WIRING_SWEEP := build/outstage-wiring/$(CORNER)_$(SWEEP_TEMP)

.PHONY: outstage-wiring
outstage-wiring: setup netlist
	rm -rf $(WIRING_SWEEP)
	-signoff sim signoff/outdiv.toml outstage --corner $(CORNER) --at temp=$(SWEEP_TEMP) $(AT_VDD) --schematic --samples 0 -j 1 --out $(WIRING_SWEEP)/base
	python3 benches/outstage.py --wiring-sweep $(WIRING_SWEEP) --corner $(CORNER) --record runs/outstage_wiring.md
