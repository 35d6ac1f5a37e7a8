# sawyer-clock build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLIST_DIR := build/xschem
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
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

clean:
	rm -rf build

# Benches while designing, one corner at a time
CORNER ?= tt

.PHONY: test loop vco pfdcp outdiv cpu-time signoff

test: netlist
	python3 -m pytest -q tests

loop: netlist
	signoff sim signoff/pll.toml loop --corner $(CORNER)

vco pfdcp outdiv: netlist
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

# Time 50 ns of the whole transistor deck and record the steps a cycle and CPU seconds
cpu-time: netlist
	LOOP_STOP_NS=50 LOOP_CPU_RECORD=$(CURDIR)/runs/cpu_time.md signoff sim signoff/pll.toml loop --corner tt

signoff: netlist
	signoff run signoff/pll.toml
