# lab.mk: one lab, from its schematic and layout through grading to its views.
#   make -f lab.mk LAB=nand2_1 [MAG=student.mag] [OUT=folder] [SCHD=folder] [J=cores] grade|views|all
# Without MAG the lab's own reference layout is graded. Each step writes a .result file that
# report.tcl reads; a step that fails still leaves its verdict, so the report is always whole.
# MAG and OUT are make words: bin/dulab hands in only plain paths (a copy of the student's file
# under a fixed name in OUT), never the student's own path.
LAB   ?= nand2_1
L     := labs/$(LAB)
B     := build/$(LAB)
MAG   ?= $(L)/$(LAB).mag
OUT   ?= $(B)/grade
# Cores: J ngspice decks per characteriser or Liberty check; by default make's own -jN (MAKEFLAGS
# holds it while this file is read), so `make -jN` caps both; else every core.
J     ?= $(or $(patsubst -j%,%,$(lastword $(filter -j%,$(MAKEFLAGS)))),$(shell nproc))
CORNERS := tt_025C_1v80 ss_n40C_1v60
TT    := tt_025C_1v80
PDKT  := $(PDK_ROOT)/sky130A/libs.tech
MAGIC := magic -dnull -noconsole -rcfile $(PDKT)/magic/sky130A.magicrc
# xschem writes its ~/.xschem at start and stops if HOME cannot hold it (CI runs with an empty or
# missing HOME): it gets a HOME of its own beside the netlist.
XSCHEM = HOME=$(abspath $(@D))/xschem-home xschem -n -s -q -x -r --rcfile $(PDKT)/xschem/xschemrc \
	--tcl 'set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}'
RULES := rules.tcl $(L)/lab.tcl
V     := $(B)/views
# The schematic's netlist the grade compares with. bin/dulab gives SCHD=$(OUT)/sch, so a grade
# writes nothing outside its run folder and grades side by side never write one file.
SCHD  ?= $(B)/sch
SCH   := $(SCHD)/$(LAB).spice

.PHONY: all grade views layout libcheck
.DELETE_ON_ERROR:
all: grade views libcheck
grade: $(OUT)/report.txt
layout: $(B)/gen/$(LAB).mag
views: $(V)/$(LAB).lef $(V)/$(LAB).cdl $(V)/$(LAB).v $(V)/datasheet.txt \
	$(foreach c,$(CORNERS),$(V)/$(LAB)__$(c).lib)

# The schematic is the source of truth: xschem writes it as a subcircuit. A missing symbol
# still exits 0 on some paths, so its mark in the netlist is checked too.
$(sort $(B)/sch/$(LAB).spice $(SCH)): $(L)/$(LAB).sch
	@mkdir -p $(@D)/xschem-home
	$(XSCHEM) -o $(abspath $(@D)) -N $(LAB).spice $(abspath $<) </dev/null >$(@D)/xschem.log 2>&1
	@! grep -q 'IS MISSING' $@ || { echo "$<: a symbol is missing (see $(@D)/xschem.log)"; rm -f $@; exit 1; }

# The reference layout, regenerated from its script; tests compare it with the committed .mag.
# A generated lab's script (tcl/gen.tcl) reads the schematic's netlist, named by DULAB_SCH.
$(B)/gen/$(LAB).mag: $(L)/layout.tcl tcl/cellgen.tcl tcl/gen.tcl tcl/euler.tcl rules.tcl $(B)/sch/$(LAB).spice
	@mkdir -p $(@D)
	cd $(@D) && DULAB_OUT=. DULAB_SCH=$(abspath $(B)/sch/$(LAB).spice) $(MAGIC) $(abspath $<) >magic.log 2>&1 </dev/null
	@test -s $@

# A Magic that stops without its result (a Tcl error in magic.error, or a crash) still leaves a
# magic.result: one failing template line saying why, so the report is whole and says it.
$(OUT)/magic.result: $(MAG) tcl/grade.tcl tcl/magrects.tcl tcl/gdslayers.tcl tcl/extract.tcl tcl/place.tcl tcl/drcextra.tcl \
		tcl/drcfault.tcl tcl/magicfail.tcl $(RULES)
	@mkdir -p $(@D)
	rm -f $(@D)/magic.error $(@D)/magic.step
	cd $(@D) && { DULAB_LAB=$(abspath $(L)) DULAB_MAG=$(abspath $(MAG)) DULAB_OUT=. \
		$(MAGIC) $(abspath tcl/grade.tcl) >magic.log 2>&1 </dev/null; rc=$$?; \
		test -s magic.result || tclsh $(abspath tcl/magicfail.tcl) -error magic.error -as template.magic \
			magic.log $$rc magic.step > magic.result; }
# Written by grade.tcl. The empty recipe makes make look at their times again once magic.result
# is remade: without one it keeps the times it read first, and the views of a changed layout were
# not rebuilt (a LEF and Liberty of the old layout beside a datasheet of the new).
$(OUT)/$(LAB).lvs.spice $(OUT)/$(LAB).lef $(OUT)/bench_tap.gds $(OUT)/bench_array.gds \
	$(OUT)/benches.txt: $(OUT)/magic.result
	@:

# The netlist with R and C, from a Magic of its own (tcl/parasitics.tcl): a crash there costs only
# the simulation, whose row then says why.
$(OUT)/rcx.result: $(OUT)/magic.result tcl/parasitics.tcl tcl/extract.tcl tcl/magicfail.tcl
	rm -f $(@D)/$(LAB).rc.spice $(@D)/parasitics.error
	cd $(@D) && { DULAB_CELL=$(LAB) $(MAGIC) $(abspath tcl/parasitics.tcl) >parasitics.log 2>&1 </dev/null; rc=$$?; \
		if test -s $(LAB).rc.spice; then echo "rcx pass" > rcx.result.tmp; \
		else echo "fault sim no netlist with parasitics: $$(tclsh $(abspath tcl/magicfail.tcl) -error parasitics.error \
			parasitics.log $$rc 'extracting R and C')" > rcx.result.tmp; fi; \
		mv rcx.result.tmp rcx.result; }
$(OUT)/$(LAB).rc.spice: $(OUT)/rcx.result
	@:

$(OUT)/lvs.result: $(OUT)/$(LAB).lvs.spice $(SCH) tcl/lvs.tcl
	tclsh tcl/lvs.tcl $(OUT)/$(LAB).lvs.spice $(SCH) $(LAB) $(@D)/lvs > $@.tmp 2>&1 || true
	@mv $@.tmp $@
# euler needs only the schematic: it can run before any other step has made the output folder.
$(OUT)/euler.result: $(SCH) tcl/euler.tcl
	@mkdir -p $(@D)
	tclsh tcl/euler.tcl $< $(LAB) > $@.tmp 2>&1 || echo "error exit $$?" >> $@.tmp
	@mv $@.tmp $@
# The kit's KLayout deck once on both benches (grade.tcl's benches.txt names them): its start-up is
# most of a run's time.
$(OUT)/kdrc.result: $(OUT)/benches.txt $(OUT)/bench_tap.gds $(OUT)/bench_array.gds tcl/kdrc.tcl tcl/drcfault.tcl rules.tcl
	tclsh tcl/kdrc.tcl -threads 1 -benches $(abspath $<) $(abspath $(@D))/benches.lyrdb > $@.tmp 2>&1 || true
	@mv $@.tmp $@
$(OUT)/sim_%.result: $(OUT)/$(LAB).rc.spice tcl/sim.tcl tcl/spice.tcl tcl/models.tcl tcl/verilog.tcl
	tclsh tcl/sim.tcl --lab $(L) --netlist $< --subckt $(LAB) --corner $* --out $(@D)/sim > $@.tmp 2>&1; \
		echo "exit $$?" >> $@.tmp
	@mv $@.tmp $@

# Copy check: the graded cell, written to GDS from its paint alone (tcl/copygds.tcl), against every
# kit hd cell; kxor's exit code is the verdict (0 distinct, 1 a kit cell within rules.tcl's copy
# limits, 2 error).
$(OUT)/copy.result: $(OUT)/magic.result tcl/copygds.tcl tcl/kxor.tcl tcl/kxor.py rules.tcl
	rm -f $(@D)/copy.gds
	cd $(@D) && DULAB_CELL=$(LAB) $(MAGIC) $(abspath tcl/copygds.tcl) >copygds.log 2>&1 </dev/null || true
	tclsh tcl/kxor.tcl $(@D)/copy.gds $(LAB) > $@.tmp 2>&1; echo "exit $$?" >> $@.tmp
	@mv $@.tmp $@

$(OUT)/report.txt: $(OUT)/magic.result $(OUT)/lvs.result $(OUT)/euler.result $(OUT)/copy.result \
		$(OUT)/kdrc.result $(foreach c,$(CORNERS),$(OUT)/sim_$(c).result) \
		tcl/report.tcl
	tclsh tcl/report.tcl $(L) $(abspath $(MAG)) $(@D) > $@.tmp
	@mv $@.tmp $@

# --- Views of the reference cell -----------------------------------------------------------------
$(V)/$(LAB).lef: $(B)/grade/$(LAB).lef
	@mkdir -p $(@D)
	cp $< $@
$(V)/$(LAB).cdl: $(B)/sch/$(LAB).spice
	@mkdir -p $(@D)
	grep -v '^\*\* sch_path' $< > $@
$(V)/$(LAB)__%.lib: $(B)/grade/$(LAB).rc.spice $(B)/grade/$(LAB).lef tcl/char.tcl tcl/spice.tcl tcl/models.tcl
	@mkdir -p $(@D)
	tclsh tcl/char.tcl --lab $(L) --netlist $< --subckt $(LAB) --corner $* --lef $(B)/grade/$(LAB).lef \
		--out $@ --work $(B)/char/$* -j $(J)
$(V)/$(LAB).v: $(V)/$(LAB)__$(TT).lib tcl/verilog.tcl
	tclsh tcl/verilog.tcl $(L) $< > $@.tmp
	@mv $@.tmp $@
# The datasheet's fair column: the kit twin's own layout through the same extraction (tcl/extract.tcl)
# and char.tcl, under its own pins and function (tcl/kitlab.tcl reads them from the kit's Liberty),
# at the documented point only (--points doc), the one point the datasheet compares.
KIT   := $(shell sed -n 's/^set lab(kit_cell) *//p' $(L)/lab.tcl)
K     := $(B)/kit
$(K)/lab/lab.tcl: $(L)/lab.tcl tcl/kitlab.tcl
	tclsh tcl/kitlab.tcl $(KIT) $(@D)
$(K)/$(KIT).rc.spice: tcl/kitrc.tcl tcl/extract.tcl
	@mkdir -p $(@D)
	rm -f $(@D)/kitrc.error
	cd $(@D) && DULAB_KIT=$(KIT) $(MAGIC) $(abspath tcl/kitrc.tcl) >kitrc.log 2>&1 </dev/null
	@test -s $@ || { cat $(@D)/kitrc.error 2>/dev/null; exit 1; }
$(K)/$(KIT)__%.lib: $(K)/$(KIT).rc.spice $(K)/lab/lab.tcl tcl/char.tcl tcl/spice.tcl tcl/models.tcl
	tclsh tcl/char.tcl --lab $(K)/lab --netlist $< --subckt $(KIT) --corner $* \
		--lef $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
		--out $@ --work $(K)/char/$* -j $(J) --points doc

$(V)/datasheet.txt: $(foreach c,$(CORNERS),$(V)/$(LAB)__$(c).lib $(K)/$(KIT)__$(c).lib $(B)/grade/sim_$(c).result) \
		tcl/datasheet.tcl
	tclsh tcl/datasheet.tcl --lab $(L) --views $(V) --kitviews $(K) --sims $(B)/grade/sim > $@.tmp
	@mv $@.tmp $@

# --- Independent check of the Liberty files (tcl/libcheck.tcl) -----------------------------------
# Its own ngspice benches on the extracted netlist, J decks at a time. What ships is checked: the
# committed views/<lab> Liberty and datasheet (the regenerated ones until a lab has committed views);
# the kit twin's doc-point Liberty, whose figures the datasheet's kitlay column prints; and every
# figure the datasheet prints, against the same measurements. Like the grading steps, a check that
# fails leaves its verdict (exit code last) and make goes on; tests/35_libcheck reads the results.
LC    := $(B)/libcheck
CV    := views/$(LAB)
LCDEP := tcl/libcheck.tcl tcl/libcmp.tcl rules.tcl
shipped = $(if $(wildcard $(CV)/$(1)),$(CV)/$(1),$(V)/$(1))
libcheck: $(foreach c,$(CORNERS),$(LC)/$(c).result $(LC)/kit_$(c).result) $(LC)/datasheet.result
define LIBCHECK
$(LC)/$(1).result: $(call shipped,$(LAB)__$(1).lib) $(B)/grade/$(LAB).rc.spice $(L)/lab.tcl $(LCDEP)
	@mkdir -p $$(@D)
	tclsh tcl/libcheck.tcl --lab $(L) --netlist $(B)/grade/$(LAB).rc.spice --subckt $(LAB) --corner $(1) \
		--lib $$< --out $(LC)/$(1) -j $(J) > $$@.tmp 2>&1; echo "exit $$$$?" >> $$@.tmp
	@mv $$@.tmp $$@
$(LC)/kit_$(1).result: $(K)/$(KIT)__$(1).lib $(K)/$(KIT).rc.spice $(K)/lab/lab.tcl $(LCDEP)
	@mkdir -p $$(@D)
	tclsh tcl/libcheck.tcl --lab $(K)/lab --netlist $(K)/$(KIT).rc.spice --subckt $(KIT) --corner $(1) \
		--lib $$< --out $(LC)/kit_$(1) -j $(J) > $$@.tmp 2>&1; echo "exit $$$$?" >> $$@.tmp
	@mv $$@.tmp $$@
endef
$(foreach c,$(CORNERS),$(eval $(call LIBCHECK,$(c))))
$(LC)/datasheet.result: $(call shipped,datasheet.txt) $(foreach c,$(CORNERS),$(LC)/$(c).result $(LC)/kit_$(c).result) $(LCDEP)
	tclsh tcl/libcheck.tcl --datasheet $< --measured "$(foreach c,$(CORNERS),$(LC)/$(c)/measured.txt)" \
		--kitmeasured "$(foreach c,$(CORNERS),$(LC)/kit_$(c)/measured.txt)" > $@.tmp 2>&1; echo "exit $$?" >> $@.tmp
	@mv $@.tmp $@
