# dulab_block: the lab cells placed and routed with sky130_fd_sc_hd cells by OpenROAD-flow-scripts,
# then checked: OpenSTA at each corner of the spec, Magic DRC (full style), the kit's KLayout deck,
# Magic + Netgen LVS. The spec (clock, io, derates, limits, Liberty and RC corners) is rules.tcl's
# rule(block_*): spec.tcl writes the SDC from it and names the corners used here.
#   make -C block            the flow to a merged GDS, then every check (same as `make all`)
#   make -C block block      the flow only          make -C block drc | lvs | sta     one check
#   make -C block rcx        one SPEF per RC corner of the spec (sta makes them)
#   make -C block clean      remove this run folder
# Variables (override on the command line):
#   NUM_CORES   cores for OpenROAD, KLayout (default: nproc)
#   RUN         run folder name under build/block/ (one folder per job; default: run)
#   LAB_CELLS   lab cells in the block (default: every lab under labs/); netlist.tcl writes the flow's
#               netlist from dulab_block.v for them (a lab of issue 8 not among them: its kit twin)
#   CELL_LEFS CELL_GDS CELL_LIBS   the lab cells' views. LEF and GDS default to ones written here
#               from the committed .mag with Magic; the Liberty to the ones characterised in
#               build/CELL/views/ (make CELL builds them), one CELL__CORNER.lib per Liberty corner of
#               the spec: the flow reads its own corner's, STA every corner's. The top Makefile
#               passes all three.
# Every result lives in build/block/$(RUN)/ (gitignored): routed results are never committed.
SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
BLOCK_DIR  := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT       := $(abspath $(BLOCK_DIR)/..)
NUM_CORES  ?= $(shell nproc)
RUN        ?= run
LAB_CELLS  ?= $(notdir $(wildcard $(ROOT)/labs/*))
BUILD      := $(ROOT)/build/block
WORK       := $(BUILD)/$(RUN)
CELLDIR    := $(WORK)/cells
CHECKS     := $(WORK)/checks
RESULTS    := $(WORK)/results/sky130hd/dulab_block/base
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)
# The spec's corners, the flow's own first, and the RC corner each is timed with.
SPEC       := tclsh $(BLOCK_DIR)/spec.tcl
CORNERS    := $(shell $(SPEC) corners)
$(if $(CORNERS),,$(error block/spec.tcl gave no corners: see rules.tcl rule(block_corners)))
FLOW_CORNER := $(firstword $(CORNERS))
RC_OF      = $(shell $(SPEC) rc $(1))
RC_CORNERS := $(foreach k,$(CORNERS),$(call RC_OF,$(k)))
FLOW_RCX   := $(shell $(SPEC) rules $(call RC_OF,$(FLOW_CORNER)))
SDC        := $(WORK)/constraint.sdc
NETLIST    := $(WORK)/dulab_block.v
HD_CDL     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

CELL_LEFS  ?= $(foreach c,$(LAB_CELLS),$(CELLDIR)/$(c).lef)
CELL_GDS   ?= $(foreach c,$(LAB_CELLS),$(CELLDIR)/$(c).gds)
CELL_LIBS  ?= $(foreach k,$(CORNERS),$(foreach c,$(LAB_CELLS),$(ROOT)/build/$(c)/views/$(c)__$(k).lib))
FLOW_LIBS  := $(filter %__$(FLOW_CORNER).lib,$(CELL_LIBS))
CELL_SPICE ?= $(foreach c,$(LAB_CELLS),$(CELLDIR)/$(c).spice)

FINAL_GDS  := $(RESULTS)/6_final.gds
FINAL_V    := $(RESULTS)/6_final.v

# The flow's own Makefile is serial (its stages share files): tools use NUM_CORES instead.
# RCX_RULES goes on the command line: the platform's config.mk sets its own after config.mk.
ORFS = $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(BLOCK_DIR)/config.mk \
       WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES) FLOW_VARIANT=base \
       DULAB_BLOCK_DIR=$(BLOCK_DIR) DULAB_CELLS="$(LAB_CELLS)" DULAB_SDC=$(SDC) DULAB_NETLIST=$(NETLIST) \
       DULAB_LEFS="$(CELL_LEFS)" DULAB_GDS="$(CELL_GDS)" DULAB_LIBS="$(FLOW_LIBS)" \
       RCX_RULES=$(FLOW_RCX)

.PHONY: all block cells rcx drc lvs sta clean FORCE
all: block sta drc lvs
	@echo "dulab_block: all checks passed ($(WORK))"

# ---- lab cell views --------------------------------------------------------------------------
cells: $(CELL_LEFS) $(CELL_GDS) $(CELL_LIBS) $(CELL_SPICE)

# One set of rules per lab cell (a pattern rule cannot name labs/CELL/CELL.mag).
define cell_rules
$(CELLDIR)/$(1).gds $(CELLDIR)/$(1).lef &: $(ROOT)/labs/$(1)/$(1).mag $(BLOCK_DIR)/cellviews.tcl
	mkdir -p $(CELLDIR)
	cd $(CELLDIR) && DULAB_CELL=$(1) DULAB_MAG=$(ROOT)/labs/$(1) DULAB_OUT=$(CELLDIR) \
	    $(MAGIC) $(BLOCK_DIR)/cellviews.tcl > $(CELLDIR)/$(1).views.log 2>&1
	test -s $(CELLDIR)/$(1).gds && test -s $(CELLDIR)/$(1).lef

# The schematic side of LVS: xschem's netlist of the lab's schematic, never the layout.
$(CELLDIR)/$(1).spice: $(ROOT)/labs/$(1)/$(1).sch
	mkdir -p $(CELLDIR)
	mkdir -p $(CELLDIR)/xschem-home
	cd $(ROOT)/labs/$(1) && HOME=$(CELLDIR)/xschem-home xschem -n -s -q -x -r --rcfile $(XSCHEMRC) \
	    --tcl 'set lvs_netlist 1; set top_is_subckt 1; set bespice_listen_port {}' \
	    -o $(CELLDIR) -N $(1).spice $(1).sch < /dev/null > $(CELLDIR)/$(1).xschem.log 2>&1
	test -s $$@ && ! grep -q 'IS MISSING' $$@
endef
$(foreach c,$(LAB_CELLS),$(eval $(call cell_rules,$(c))))

# ---- the flow --------------------------------------------------------------------------------
block: $(FINAL_GDS)

# The SDC, from the spec. spec.tcl leaves it untouched when its text is the same, and make then
# sees it unchanged: a rules.tcl edit outside the spec does not rerun the flow.
$(SDC): $(ROOT)/rules.tcl $(BLOCK_DIR)/spec.tcl
	mkdir -p $(WORK)
	$(SPEC) sdc $@

# The netlist for this run's labs. LAB_CELLS is no file, so the writer runs every time; it leaves the
# file untouched when its text is the same, and make then sees it unchanged.
$(NETLIST): $(BLOCK_DIR)/dulab_block.v $(BLOCK_DIR)/netlist.tcl FORCE
	mkdir -p $(WORK)
	tclsh $(BLOCK_DIR)/netlist.tcl $(BLOCK_DIR)/dulab_block.v $@ $(LAB_CELLS)
FORCE:

$(FINAL_GDS): $(CELL_LEFS) $(CELL_GDS) $(FLOW_LIBS) $(BLOCK_DIR)/config.mk $(BLOCK_DIR)/Makefile $(BLOCK_DIR)/orient.tcl \
              $(NETLIST) $(SDC)
	# A fresh flow each time: the flow writes some files once (objects/.../klayout.lyt lists the
	# LEFs it saw first) and would merge new cells as LEF-less dummies with the wrong flip.
	rm -rf $(WORK)/objects $(WORK)/results $(WORK)/logs $(WORK)/reports $(CHECKS)
	mkdir -p $(WORK)
	printf '%s\n' "liberty $(CELL_LIBS)" "lef $(CELL_LEFS)" "gds $(CELL_GDS)" \
	    "cells $(LAB_CELLS)" "cores $(NUM_CORES)" "sdc $(SDC)" "rcx $(FLOW_RCX)" "netlist $(NETLIST)" > $(WORK)/inputs.txt
	$(ORFS) finish 2>&1 | tee $(WORK)/flow.log
	test -s $(FINAL_GDS) && test -s $(FINAL_V)
	tclsh $(BLOCK_DIR)/check.tcl merge $(WORK)/logs/sky130hd/dulab_block/base/6_1_merge.log

clean:
	rm -rf $(WORK)

# ---- checks: each writes its raw output under $(CHECKS) and a one-line verdict --------------
CHECK := tclsh $(BLOCK_DIR)/check.tcl

# One SPEF per RC corner of the spec, extracted from the routed block with the kit's rules for it.
RCXDIR := $(CHECKS)/rcx
SPEFS  := $(foreach r,$(RC_CORNERS),$(RCXDIR)/$(r).spef)
rcx: $(SPEFS)
$(RCXDIR)/%.spef: $(FINAL_GDS) $(BLOCK_DIR)/rcx.tcl
	mkdir -p $(RCXDIR)
	cd $(RCXDIR) && DULAB_ODB=$(RESULTS)/6_final.odb DULAB_RC=$* DULAB_RULES=$$($(SPEC) rules $*) \
	    DULAB_SPEF=$@.tmp openroad -no_init -no_splash -exit -threads 1 $(BLOCK_DIR)/rcx.tcl > $(RCXDIR)/$*.log 2>&1
	grep -q '^dulab_rcx rc $* ' $(RCXDIR)/$*.log && mv $@.tmp $@

# STA at every Liberty corner, each with the kit's hd Liberty of that corner, the lab cells' and
# its RC corner's SPEF, on the SDC the flow wrote back.
STA_ENV = DULAB_CORNERS="$(CORNERS)" DULAB_CELLS="$(LAB_CELLS)" DULAB_V=$(FINAL_V) DULAB_SDC=$(RESULTS)/6_final.sdc \
          $(foreach k,$(CORNERS),DULAB_LIBS_$(k)="$$($(SPEC) hdlib $(k)) $(filter %__$(k).lib,$(CELL_LIBS))" \
              DULAB_RC_$(k)=$(call RC_OF,$(k)) DULAB_SPEF_$(k)=$(RCXDIR)/$(call RC_OF,$(k)).spef)
sta: $(FINAL_GDS) $(SPEFS) $(CELL_LIBS)
	mkdir -p $(CHECKS)
	cd $(CHECKS) && $(STA_ENV) sta -no_init -exit $(BLOCK_DIR)/sta.tcl > $(CHECKS)/sta.log 2>&1
	$(CHECK) sta $(CHECKS)/sta.log | tee $(CHECKS)/sta.verdict
	$(CHECK) cells $(FINAL_V) $(LAB_CELLS) | tee $(CHECKS)/cells.verdict

drc: $(FINAL_GDS)
	mkdir -p $(CHECKS)
	cd $(CHECKS) && DULAB_GDS=$(FINAL_GDS) DULAB_TOP=dulab_block \
	    $(MAGIC) $(BLOCK_DIR)/mdrc.tcl > $(CHECKS)/mdrc.log 2>&1
	$(CHECK) mdrc $(CHECKS)/mdrc.log | tee $(CHECKS)/mdrc.verdict
	tclsh $(ROOT)/tcl/kdrc.tcl -threads $(NUM_CORES) -pins $(FINAL_GDS) dulab_block $(CHECKS)/kdrc.lyrdb \
	    > $(CHECKS)/kdrc.out 2>&1 || true
	$(CHECK) kdrc $(CHECKS)/kdrc.out | tee $(CHECKS)/kdrc.verdict

LVS := $(CHECKS)/lvs
lvs: $(FINAL_GDS) $(CELL_SPICE)
	rm -rf $(LVS) && mkdir -p $(LVS)
	tclsh $(BLOCK_DIR)/cdl.tcl $(HD_CDL) $(LVS)/hd_cdl.spice
	tclsh $(BLOCK_DIR)/v2spice.tcl $(FINAL_V) dulab_block $(LVS)/dulab_block.sch.spice \
	    $(LVS)/hd_cdl.spice $(CELL_SPICE)
	cd $(LVS) && DULAB_GDS=$(FINAL_GDS) DULAB_TOP=dulab_block \
	    $(MAGIC) $(BLOCK_DIR)/mext.tcl > $(LVS)/mext.log 2>&1
	cd $(LVS) && netgen -batch lvs "dulab_block.spice dulab_block" "dulab_block.sch.spice dulab_block" \
	    $(NETGEN_SETUP) $(LVS)/lvs.out -json > $(LVS)/netgen.log 2>&1
	$(CHECK) lvs $(LVS)/lvs.out | tee $(CHECKS)/lvs.verdict
