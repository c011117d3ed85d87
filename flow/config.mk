export DESIGN_NAME = docent_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(CAL_RTL)
export SDC_FILE      = $(CAL_FLOW_DIR)/docent_cal.sdc

# keeps adders from becoming slow ripple chains
export SYNTH_ARGS = -noabc

# the stock flow would take ABC's target from the SDC's text as ps, and the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 100000

# slow and fast Liberty around the operating range
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1
