# akeclk_top on asap7, stock ORFS flow
# Run from the project root: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk

export PLATFORM         = asap7
export DESIGN_NAME      = akeclk_top
export DESIGN_NICKNAME  = akeclk

export VERILOG_FILES    = $(sort $(wildcard rtl/*.sv))
export SDC_FILE         = flow/constraint.sdc
export IO_CONSTRAINTS   = flow/pins.tcl
export SYNTH_HDL_FRONTEND = slang

# Booth multipliers and yosys's own adders. The platform's default Kogge-Stone
# adder map left ABC running for over half an hour on this design.
export SYNTH_OPERATIONS_ARGS = -booth

# Work and results stay inside the project's build tree
export WORK_HOME        = build/flow
export TMPDIR           = /tmp

# Super-low-threshold cells throughout. With the kit's RVT cells the loop
# filter's register path took 6.3 ns of the 4 ns reference at the slow corner.
export ASAP7_USE_VT     = SLVT

# Synthesis at the slow corner, repair at slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

# Repair the worst path always, but only the worst 5% of the other failing
# endpoints, and skip the last gasp, so that RTL that can't close still
# finishes in CI time with its slack printed.
export TNS_END_PERCENT  = 5
export SKIP_LAST_GASP   = 1

# Floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# The machine is shared, so at most four threads. signoff sets OMP_NUM_THREADS=1
# for its simulators, and nproc would then report one core.
export NUM_CORES       := $(shell n=$$(env -u OMP_NUM_THREADS nproc); echo $$(( n < 4 ? n : 4 )))
export OR_SEED          = 7
