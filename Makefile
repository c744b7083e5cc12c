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
POINT_TABLES := build/tables/point/.done
EMPIS    := $(wildcard bin/empis lib/empis/*.tcl)
SWEEP    := bin/empis lib/empis/pkgIndex.tcl lib/empis/cli.tcl lib/empis/kit.tcl lib/empis/jobs.tcl lib/empis/sweep.tcl
CORES    := $(shell nproc)

.PHONY: all tables sizes netlist benches layout signoff signed test unit clean
.DELETE_ON_ERROR:

all: tables signoff

tables: $(TABLES) $(POINT_TABLES)
sizes: $(SIZES)
netlist: $(NETLIST)
benches: $(BENCHES)
layout: $(GDS)

# Device tables of every device, length, corner and temperature
$(TABLES): $(SWEEP)
	tclsh bin/empis sweep -out build/tables
	touch $@

# Tables that the design point needs beyond the standard set, as empis size -sweeps lists
# them: the main switch at its finger width, and the devices of the current estimate at
# theirs. Each sweep has its own folder, so that every sweep keeps its sweep.time, and
# xargs fails when one of them fails.
$(POINT_TABLES): $(TABLES) $(POINT)
	rm -rf build/tables/point
	mkdir -p build/tables/point
	tclsh bin/empis size $(POINT) -sweeps > build/tables/point/sweeps.txt
	start=$$(date +%s); \
	awk '{ print "-out build/tables/point/" NR, $$0 }' build/tables/point/sweeps.txt \
	    | xargs -L 1 -P $(CORES) tclsh bin/empis sweep -jobs 1 > build/tables/point/sweeps.out; \
	status=$$?; \
	cat build/tables/point/*/sweep.time | awk -v wall=$$(( $$(date +%s) - start )) \
	    '{ for (i = 1; i < NF; i++) if ($$(i + 1) == "core-minutes") core += $$i; decks += $$6 } \
	     END { printf "design point tables: %d decks in %d sweeps, %d s wall, %.2f core-minutes of ngspice\n", decks, NR, wall, core }' \
	    > build/tables/point/sweep.time; \
	exit $$status
	for folder in build/tables/point/*/; do \
	    for device in $$folder*_*/; do cp -r $$device build/tables/; done; \
	done
	touch $@

$(SIZES) build/sampler/predictions.tcl &: $(POINT) $(TABLES) $(POINT_TABLES) $(EMPIS)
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

unit: $(NETLIST) $(BENCHES) $(TABLES) $(POINT_TABLES)
	tclsh tests/all.tcl

# The signed set reads the report of the sign-off that has just run
signed:
	tclsh tests/all.tcl signed

test: unit plots signoff
	tclsh tests/all.tcl signed

clean:
	rm -rf build

include studies/device_tables/plots.mk
