# maize_ctrl on sky130hd, for the stock ORFS flow (run by flow/run.sh)
MAIZE_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = maize_ctrl
export DESIGN_NICKNAME = maize_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(MAIZE_FLOW)/../rtl/maize_ctrl.sv
export SDC_FILE = $(MAIZE_FLOW)/constraint.sdc

# The core is held at two pitches of the met4 and met5 straps, so the power grid reaches every row
# of a block this small.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# timing corners
# The kit's hd Liberty has no set at 1.62 or 1.98 V, so the nearest sets serve (ss at 1.60 V, ff at
# 1.95 V). The ss cells at 1.60 V are slower at -40 C than at 100 C, so the cold set is the slow corner.
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2
