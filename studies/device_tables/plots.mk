# Device-table plots: data, notes and PNG files in build/plots, PNG copies in doc/figures

PLOT_OUT     := build/plots
PLOT_SOURCE  := studies/device_tables
PLOT_FIGURES := tgate drivers native
PLOT_NOTES   := corner_order narrow
PLOT_DEPENDS := $(PLOT_SOURCE)/study.tcl $(wildcard lib/empis/*.tcl) build/tables/.done

# narrow tables as DEVICE:L:W:CORNER:TEMP, one ngspice deck each
NARROW_TABLES := \
	pfet_01v8_lvt:0.35:0.42:fs:85 pfet_01v8_lvt:0.35:0.42:sf:-40 \
	pfet_01v8_lvt:0.35:1:fs:85 pfet_01v8_lvt:0.35:1:sf:-40 \
	pfet_01v8_lvt:1:0.42:fs:85 pfet_01v8_lvt:1:0.42:sf:-40 \
	pfet_01v8_lvt:1:1:fs:85 pfet_01v8_lvt:1:1:sf:-40 \
	nfet_01v8_lvt:0.35:0.42:fs:-40 nfet_01v8_lvt:0.35:2:fs:-40
NARROW_RUN    := $(PLOT_OUT)/narrow_sweep

narrow_field = $(word $2,$(subst :, ,$1))
narrow_path = build/tables/$(call narrow_field,$1,1)/w$(call narrow_field,$1,3)um/$(call narrow_field,$1,2)um_$(call narrow_field,$1,4)_$(call narrow_field,$1,5)C.tsv
NARROW_PATHS := $(foreach table,$(NARROW_TABLES),$(call narrow_path,$(table)))

.PHONY: plots figures

plots: $(PLOT_FIGURES:%=$(PLOT_OUT)/%.dat) $(PLOT_FIGURES:%=$(PLOT_OUT)/%.png) $(PLOT_NOTES:%=$(PLOT_OUT)/%.md)

# The sweep writes sweep.time into its -out folder, so the narrow tables are
# swept into a folder of their own and copied, which leaves the timing of the
# standard set in build/tables alone.
define narrow_rule
$(call narrow_path,$1): $(wildcard bin/empis lib/empis/*.tcl)
	tclsh bin/empis sweep -device $(call narrow_field,$1,1) -l $(call narrow_field,$1,2) -w $(call narrow_field,$1,3) -corner $(call narrow_field,$1,4) -temp $(call narrow_field,$1,5) -jobs 1 -out $(NARROW_RUN)
	mkdir -p $$(dir $$@)
	cp $(NARROW_RUN)/$(call narrow_field,$1,1)/w$(call narrow_field,$1,3)um/$$(notdir $$@) $$@
endef
$(foreach table,$(NARROW_TABLES),$(eval $(call narrow_rule,$(table))))

# each script writes NAME.dat and NAME.md, whole or not at all
$(PLOT_OUT)/%.dat: $(PLOT_SOURCE)/%.tcl $(PLOT_DEPENDS)
	tclsh $< -tables build/tables -out $(PLOT_OUT)

$(PLOT_OUT)/corner_order.md: $(PLOT_SOURCE)/corner_order.tcl $(PLOT_DEPENDS)
	tclsh $< -tables build/tables -out $(PLOT_OUT)

$(PLOT_OUT)/narrow.md: $(PLOT_SOURCE)/narrow.tcl $(PLOT_DEPENDS) $(NARROW_PATHS)
	tclsh $< -tables build/tables -out $(PLOT_OUT)

# gnuplot leaves an empty PNG behind when a plot fails, so it writes a temporary file
$(PLOT_OUT)/%.png: $(PLOT_SOURCE)/%.gp $(PLOT_OUT)/%.dat
	gnuplot -e "data='$(PLOT_OUT)/$*.dat'; output='$@.tmp'" $< || { rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

figures: plots
	mkdir -p doc/figures
	cp $(PLOT_FIGURES:%=$(PLOT_OUT)/%.png) doc/figures/
