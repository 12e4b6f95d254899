# dulab. Targets are the things users ask for:
#   make                 grade every reference lab and regenerate its views into views/<lab>/
#   make nand2_1         one lab (grade and views, into build/ only)
#   make block           the routed block with every lab cell, and its sign-off
#   make abut            the abutment bench: every ordered pair of lab cells, mirrored, flipped, between hd cells
#   make test            the CI test run (fresh build, every check, `N passed, N failed`)
#   make grade LAB=nand2_1 MAG=path/to/nand2_1.mag     grade a student's layout (or bin/dulab)
#   make clean
LABS    := $(notdir $(wildcard labs/*))
# J: ngspice decks one characterisation or Liberty check runs at once; CORES: threads of the
# whole-machine steps (OpenROAD, KLayout on the abutment bench). Both default to make's own -jN
# (MAKEFLAGS holds it while this file is read), else to every core: `make -jN` caps make's jobs,
# each job's decks and each tool's threads at N. make runs up to N jobs, so the machine's peak
# is N jobs of up to N decks each; give J=1 as well (`make -jN J=1`) for N cores in all.
MAKE_J  := $(patsubst -j%,%,$(lastword $(filter -j%,$(MAKEFLAGS))))
J       ?= $(or $(MAKE_J),$(shell nproc))
CORES   ?= $(or $(MAKE_J),$(shell nproc))
TT      := tt_025C_1v80

MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all install test block abut clean grade $(LABS)
all: install

$(LABS):
	$(MAKE) -f lab.mk LAB=$@ J=$(J) all layout

# The main job: views regenerated from source are copied over the committed ones, with the grade.
install: $(LABS)
	@for lab in $(LABS); do \
		mkdir -p views/$$lab; \
		cp build/$$lab/views/* views/$$lab/; \
		cp build/$$lab/grade/report.txt views/$$lab/grade.txt; \
		echo "views/$$lab: $$(grep "^total" views/$$lab/grade.txt)"; \
	done

# The block routes the views rebuilt here, not the committed ones.
block: $(LABS)
	$(MAKE) -C block NUM_CORES=$(CORES) LAB_CELLS="$(LABS)" \
		CELL_LEFS="$(foreach l,$(LABS),$(CURDIR)/build/$(l)/grade/$(l).lef)" \
		CELL_GDS="$(foreach l,$(LABS),$(CURDIR)/build/$(l)/grade/$(l).gds)" \
		CELL_LIBS="$(foreach c,$(TT) ss_n40C_1v60,$(foreach l,$(LABS),$(CURDIR)/build/$(l)/views/$(l)__$(c).lib))" \
		CELL_SPICE="$(foreach l,$(LABS),$(CURDIR)/build/$(l)/sch/$(l).spice)"

# The library's abutment bench, from the committed layouts (each equal to its regenerated one).
abut: build/abut/kdrc.result
build/abut/kdrc.result: $(foreach l,$(LABS),labs/$(l)/$(l).mag) tcl/abut.tcl tcl/place.tcl tcl/kdrc.tcl
	rm -rf build/abut && mkdir -p build/abut
	cd build/abut && DULAB_CELLS="$(LABS)" DULAB_LABS=$(CURDIR)/labs $(MAGIC) $(CURDIR)/tcl/abut.tcl >abut.log 2>&1 </dev/null
	@test -s build/abut/abut.result || { cat build/abut/abut.error 2>/dev/null; exit 1; }
	tclsh tcl/kdrc.tcl -threads $(CORES) build/abut/abut.gds abut build/abut/abut.lyrdb > $@.tmp 2>&1 || true
	@mv $@.tmp $@

# The path reaches bin/dulab through the environment, quoted by the shell, never as recipe text.
grade: export DULAB_ARG_LAB := $(value LAB)
grade: export DULAB_ARG_MAG := $(value MAG)
grade: export DULAB_ARG_OUT := $(value OUT)
grade:
	bin/dulab grade "$$DULAB_ARG_LAB" "$$DULAB_ARG_MAG" $${DULAB_ARG_OUT:+-o "$$DULAB_ARG_OUT"}

test:
	tclsh tests/run.tcl -j $(J)

clean:
	rm -rf build
