# Lescad sequencer on sky130hd

# flow/run.sh copies the inputs into LESCAD_FLOW_INPUT and sets it
export DESIGN_NAME = lescad_seq
export DESIGN_NICKNAME = lescad_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(LESCAD_FLOW_INPUT)/lescad_seq.sv
export SDC_FILE = $(LESCAD_FLOW_INPUT)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow would read the SDC's period of 125 as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 125000

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.50

# The resizer leaves a port buffer's slew at a port's own limit unrepaired, so
# every port gets a buffer strong enough for a control line's 0.12 pF
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_16

# Slow and fast corners for repair and reports
LESCAD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LESCAD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LESCAD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

# The port budgets count from the built clock tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LESCAD_FLOW_INPUT)/post_cts.tcl
export LESCAD_SDC = $(LESCAD_FLOW_INPUT)/constraint.sdc
