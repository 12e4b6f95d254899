# OpenROAD-flow-scripts design config of dulab_block. Read by $(FLOW_HOME)/Makefile through
# block/Makefile, which passes DULAB_BLOCK_DIR, DULAB_LEFS, DULAB_GDS, DULAB_LIBS, DULAB_CELLS,
# DULAB_SDC and DULAB_NETLIST, and RCX_RULES itself (the platform's config.mk would override it here).
# The flow runs at the spec's first Liberty corner (rules.tcl rule(block_corners)): DULAB_LIBS are the
# lab cells' Liberty of that corner, RCX_RULES the kit's OpenRCX rules of its RC corner, so the
# flow's own 6_final.spef and final report pair them as the spec does.
export DESIGN_NAME     = dulab_block
export DESIGN_NICKNAME = dulab_block
export PLATFORM        = sky130hd

# Hand-written netlist (block/dulab_block.v, as block/netlist.tcl writes it for this run's labs):
# Yosys is skipped.
export SYNTH_NETLIST_FILES = $(DULAB_NETLIST)
export VERILOG_FILES       = $(DULAB_NETLIST)
# Written by block/spec.tcl from the spec, into the run folder.
export SDC_FILE            = $(DULAB_SDC)

# The lab cells: LEF and GDS written from the committed .mag, Liberty from the lab's characterisation
# at the flow's corner.
export ADDITIONAL_LEFS = $(DULAB_LEFS)
export ADDITIONAL_GDS  = $(DULAB_GDS)
export ADDITIONAL_LIBS = $(DULAB_LIBS)
# The resizer must not pick lab cells; the hand-placed instances stay.
export DONT_USE_CELLS += $(DULAB_CELLS)

# Fixed die: a tiny block with CORE_UTILIZATION fails the power grid (PDN-0185).
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.60

# Every lab cell in both row orientations: after global placement orient.tcl sets two instances of
# each lab cell on the nearest N row and the nearest FS row and holds them there (FIRM).
export POST_GLOBAL_PLACE_TCL = $(DULAB_BLOCK_DIR)/orient.tcl

# Determinism: a fixed seed for detailed routing.
export OR_SEED = 1
