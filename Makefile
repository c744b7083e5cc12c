# Empis flow for the default design point (the 0.7 V sampler)

DESIGN   := designs/sampler_0v7
SIZES    := build/sampler/sizes.tcl
POINT    := build/sampler/design.tcl
NETLIST  := build/netlist/sampler.spice
GDS      := build/gds/sampler.gds
LEF      := build/lef/sampler.lef
BENCHES  := $(patsubst xschem/tb/%.sch,build/benches/%.spice,$(wildcard xschem/tb/*.sch))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x
TABLES   := build/tables/.done
EMPIS    := $(wildcard bin/empis lib/empis/*.tcl)
SWEEP    := bin/empis lib/empis/pkgIndex.tcl lib/empis/cli.tcl lib/empis/kit.tcl lib/empis/jobs.tcl lib/empis/sweep.tcl

# the main switch is sized from tables at its finger width
FINGER   := $(shell sed -n 's/^[[:space:]]*main_finger_w[[:space:]][[:space:]]*\([0-9.]*\).*/\1/p' $(DESIGN)/design.tcl)
ifeq ($(FINGER),)
$(error $(DESIGN)/design.tcl gives no main_finger_w)
endif

.PHONY: all tables sizes netlist benches layout signoff test unit clean
.DELETE_ON_ERROR:

all: tables signoff

tables: $(TABLES)
sizes: $(SIZES)
netlist: $(NETLIST)
benches: $(BENCHES)
layout: $(GDS)

# Device tables of every device, length, corner and temperature, and of the main switch's
# finger width. The finger sweep has its own folder, so that each sweep keeps its sweep.time.
$(TABLES): $(SWEEP)
	tclsh bin/empis sweep -out build/tables
	tclsh bin/empis sweep -device nfet_01v8_lvt -l 0.35 -w $(FINGER) -out build/tables/finger
	rm -rf build/tables/nfet_01v8_lvt/w$(FINGER)um
	cp -r build/tables/finger/nfet_01v8_lvt/w$(FINGER)um build/tables/nfet_01v8_lvt/
	touch $@

$(SIZES) build/sampler/predictions.tcl &: $(POINT) $(TABLES) $(EMPIS)
	tclsh bin/empis size $(DESIGN)/design.tcl -tables build/tables -out build/sampler

# The copy is refreshed on every run but rewritten only when it differs, so a change of
# DESIGN is seen even where the new file is older than the copy.
$(POINT): $(DESIGN)/design.tcl FORCE
	mkdir -p $(dir $@)
	cmp -s $< $@ || cp $< $@

FORCE:

# xschem exits 0 and writes W=? when a size key is missing, or ? for a whole block of a testbench
# when a design key is missing, so each netlist is checked
$(NETLIST): $(POINT) $(SIZES) xschem/xschemrc xschem/sampler.sch xschem/sampler.sym xschem/bootstrap_switch.sch xschem/bootstrap_switch.sym
	mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1; source $(POINT); source $(SIZES)' -o $(dir $@) -N $(notdir $@) xschem/sampler.sch
	@if grep -n -e '?' -e tcleval $@; then echo "$@: a size was not evaluated" >&2; rm -f $@; exit 1; fi

build/benches/%.spice: xschem/tb/%.sch $(POINT) $(SIZES) xschem/xschemrc xschem/sampler.sym
	mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; source $(POINT); source $(SIZES)' -o $(dir $@) -N $(notdir $@) $<
	@if grep -n -e '?' -e tcleval $@; then echo "$@: a value was not evaluated" >&2; rm -f $@; exit 1; fi

$(GDS) $(LEF) &: $(POINT) $(SIZES) layout/sampler.tcl
	mkdir -p build/layout build/gds build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl < /dev/null
	test -s $(GDS) && test -s $(LEF)

signoff: $(NETLIST) $(BENCHES) $(GDS) $(LEF)
	signoff run signoff/sampler.toml

unit: $(NETLIST) $(BENCHES) $(TABLES)
	tclsh tests/all.tcl

test: unit plots signoff

clean:
	rm -rf build

include studies/device_tables/plots.mk
