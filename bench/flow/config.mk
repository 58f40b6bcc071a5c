# sevrx logic through the stock OpenROAD flow on asap7
# SEVRX_ROOT and SEVRX_SDC come from sevrx/flow.py, which also sets WORK_HOME.

export PLATFORM = asap7
export DESIGN_NAME = sevrx_logic
export DESIGN_NICKNAME = sevrx_logic

RTL_FILES = sevrx_regs_pkg reset_sync clkdiv gearbox regs prbs_gen prbs_chk votes trim path_loop sequencer sevrx_logic
export VERILOG_FILES = $(foreach name,$(RTL_FILES),$(SEVRX_ROOT)/rtl/$(name).sv)
export SYNTH_HDL_FRONTEND = slang

# The lane is on low-threshold devices, and the core's adaptation path (vote
# sums, accumulators and code update) does not fit 2.67 ns in the RVT library
# at the slow corner.
export ASAP7_USE_VT = LVT

# The platform's adder map turns every adder into a ripple of FA and HA cells,
# which ABC cannot restructure. Without it ABC maps the arithmetic itself, and
# the core's worst path at synthesis goes from -1.53 ns to within the period.
export ADDER_MAP_FILE =
export SDC_FILE = $(SEVRX_SDC)

# Nearly all the logic runs on clk_core, whose 2.67 ns leave the core's paths
# plenty of room, so ABC maps for area against that period rather than for
# speed against clk_word's. The clk_word side is a shift register, a divider
# and two synchronisers.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 2667

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# Global routing spent 632 s in a second setup and hold repair on top of the
# one after the clock tree. The routed block is timed one corner at a time
# afterwards, which is where its slack is judged.
export SKIP_INCREMENTAL_REPAIR = 1

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Outputs are left to repair_design. A buffer on the clk_core port would sit on
# the core clock's root net, and the tree builder skips a net that already has
# a buffer, leaving the core registers without a tree.
export BUFFER_PORTS_ARGS = -inputs
