LEAVES := ota slew_detector slew_boost bias trimdac
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist settle unit test crossings clean
all: netlist

netlist: $(NETLISTS)

# XSCHEM NETLISTS
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# MAIN JOB
settle: netlist
	signoff sim signoff/okaslew.toml settle --corner tt

# CHECKS
unit:
	tclsh tests/all.tcl

test: netlist unit
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build

# CROSSINGS OUTSIDE THE LOCKED CORNERS
# Run by hand before the corners close; not part of CI.
CROSSINGS_JOBS ?= 2
crossings: netlist
	tclsh benches/crossings.tcl -j $(CROSSINGS_JOBS)
