# Empis flow for the default design point (the 0.7 V sampler)

DESIGN   := designs/sampler_0v7
SIZES    := build/sampler/sizes.tcl
NETLIST  := build/netlist/sampler.spice
GDS      := build/gds/sampler.gds
LEF      := build/lef/sampler.lef
BENCHES  := $(patsubst xschem/tb/%.sch,build/benches/%.spice,$(wildcard xschem/tb/*.sch))
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM   := xschem --rcfile xschem/xschemrc -n -s -q -x
TABLES   := build/tables/.done
EMPIS    := $(wildcard bin/empis lib/empis/*.tcl)

.PHONY: all tables sizes netlist benches layout signoff test unit clean
.DELETE_ON_ERROR:

all: tables signoff

tables: $(TABLES)
sizes: $(SIZES)
netlist: $(NETLIST)
benches: $(BENCHES)
layout: $(GDS)

# device tables of every device, length, corner and temperature
$(TABLES): $(EMPIS)
	tclsh bin/empis sweep -out build/tables
	touch $@

$(SIZES): $(DESIGN)/sizes.tcl
	mkdir -p $(dir $@)
	cp $< $@

# xschem exits 0 and writes W=? when a size key is missing, so the netlist is checked
$(NETLIST): $(SIZES) xschem/xschemrc xschem/sampler.sch xschem/sampler.sym xschem/bootstrap_switch.sch xschem/bootstrap_switch.sym
	mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_netlist 1; source $(SIZES)' -o $(dir $@) -N $(notdir $@) xschem/sampler.sch
	@if grep -n -e '?' -e tcleval $@; then echo "$@: a size was not evaluated" >&2; rm -f $@; exit 1; fi

build/benches/%.spice: xschem/tb/%.sch $(SIZES) xschem/xschemrc xschem/sampler.sym
	mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; source $(SIZES)' -o $(dir $@) -N $(notdir $@) $<
	@if grep -n -e tcleval $@; then echo "$@: a value was not evaluated" >&2; rm -f $@; exit 1; fi

$(GDS) $(LEF) &: $(SIZES) layout/sampler.tcl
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
