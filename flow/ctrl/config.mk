# Giltune ctrl through OpenROAD-flow-scripts on sky130hd (flow/ctrl/run.sh runs it).
# What it builds: rtl/ctrl.sv (static logic, no clock) synthesised by Yosys with its built-in
# read_slang, then floorplan, placement, (an empty) clock tree step, global and detailed routing and
# the final GDS, in build/flow/ctrl (never committed), timed at a slow and a fast Liberty corner
# against the virtual clock of flow/ctrl/constraint.sdc.
# What it does not: no LVS of the flow's GDS here (the flow's `make lvs` fails as installed), and no
# DRC of the GDS by the kit's decks: only the router's own DRC and antenna reports are read
# (benches/ctrl_flow.py). The IP does not use this GDS: its benches simulate the
# transistor ctrl (ip/ctrl.spice); this flow shows that the same function closes as standard cells.
# These cells are no drop-in for it: they lack its SW output stages and rail capacitors, which hold the
# tank's 2 f0 ripple coupled back onto SW (ip/ctrl.spice's header, R12).

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

# The project's root, from this file's place (flow/ctrl/config.mk); DESIGN_CONFIG is absolute.
CTRL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(CTRL_ROOT)/flow/ctrl/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Two Liberty corners for timing and repair (signoff help closing): slow is ss at 1.60 V and 100 C
# (the kit's nearest below the IP's 1.62 V and near its 105 C), fast is ff at 1.95 V and -40 C (the
# kit's nearest to 1.98 V at the IP's cold end). Synthesis keeps the platform's typical library.
CTRL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair aims 200 ps past setup and 50 ps past hold (the final slack at the slow corner lands lower).
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# About 20 cells: a fixed 60 x 60 um die, large enough for two met4 and two met5 stripes of the
# platform's power grid (pitch 27 um) and the 18 signal pins.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.35
