LEAVES := ota slew_detector slew_boost bias trimdac
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := $(CURDIR)/build/home
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist layout model settle unit test crossings clean
all: netlist layout model

netlist: $(NETLISTS)

layout: build/layout/okaslew_core.mag build/layout/okaslew_core.spice build/spice/okaslew_core.spice

model: build/model/okaslew_buffer.osdi

# XSCHEM NETLISTS
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

# CORE LAYOUT
# Magic reports a script error on its output and still exits 0, so the
# log is read as well.
build/layout/okaslew_core.mag: layout/okaslew_core.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/okaslew_core.tcl </dev/null >magic.log 2>&1
	@! grep -E 'Error|error:|layout:' build/layout/magic.log || { rm -f $@; exit 1; }
	@test -s $@

# The netlist that the runs simulate. Magic writes a merged finger bank
# as M=N, which is written out as the kit's mult=N m=N.
build/layout/okaslew_core.spice: build/layout/okaslew_core.mag layout/extract.tcl
	cd build/layout && $(MAGIC) ../../layout/extract.tcl </dev/null >extract.log 2>&1
	@! grep -E 'Error|error:' build/layout/extract.log
	sed -e 's/okaslew_core_flat/okaslew_core/' -e 's/ M=\([0-9]*\)$$/ mult=\1 m=\1/' \
	  build/layout/okaslew_core_flat.spice > $@
	@grep -q '^\.subckt okaslew_core ' $@

# The core's schematic for LVS and for runs with --schematic: its level
# and the three leaves inside it.
build/spice/okaslew_core.spice: spice/okaslew_core.spice build/xschem/ota.spice \
    build/xschem/slew_detector.spice build/xschem/slew_boost.spice
	@mkdir -p build/spice
	cat $^ > $@

# VERILOG-A MODEL
build/model/okaslew_buffer.osdi: model/okaslew_buffer.va
	@mkdir -p build/model
	openvaf -o $@ $<

# MAIN JOB
# The configuration names the extracted core and the model, so both are built first.
# A quick nominal look: the sampled rows run in make test.
settle: netlist layout model
	signoff sim signoff/okaslew.toml settle --corner tt --samples 0

# CHECKS
unit:
	tclsh tests/all.tcl

test: netlist layout model unit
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

# DATASHEET PLOTS
# Both run by hand for the datasheet, not part of CI. plots runs its own
# simulations and writes doc/plots/*.png.
.PHONY: plots area
PLOTS_JOBS ?= 2
plots: netlist layout
	tclsh doc/plots/plots.tcl -j $(PLOTS_JOBS)

# The macro's area, with bias and trim DAC generated as the core's devices
area: netlist layout
	rm -rf build/area && mkdir -p build/area
	cd build/area && $(MAGIC) ../../layout/area_estimate.tcl </dev/null >area.log 2>&1
	@! grep -E 'Error|error:|area:' build/area/area.log
	@grep -E '_um2 = |factor = ' build/area/area.log

# FIRMWARE DUTY CYCLE ON THE MODEL
# 100 conversions with the parameters extracted in the same run; a record
# too long for CI, printed and kept in the datasheet.
.PHONY: firmware
FIRMWARE_CORNER ?= tt
firmware: netlist layout model
	signoff sim benches/firmware.toml firmware --corner $(FIRMWARE_CORNER) --out build/firmware/$(FIRMWARE_CORNER)
