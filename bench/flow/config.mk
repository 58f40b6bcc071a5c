# sevrx logic through the stock OpenROAD flow on asap7
# SEVRX_ROOT and SEVRX_SDC come from sevrx/flow.py, which also sets WORK_HOME.

export PLATFORM = asap7
export DESIGN_NAME = sevrx_logic
export DESIGN_NICKNAME = sevrx_logic

RTL_FILES = sevrx_regs_pkg reset_sync clkdiv gearbox regs prbs_gen prbs_chk votes trim path_loop sequencer sevrx_logic
export VERILOG_FILES = $(foreach name,$(RTL_FILES),$(SEVRX_ROOT)/rtl/$(name).sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEVRX_SDC)

# corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# Outputs are left to repair_design. A buffer on the clk_core port would sit on
# the core clock's root net, and the tree builder skips a net that already has
# a buffer, leaving the core registers without a tree.
export BUFFER_PORTS_ARGS = -inputs
