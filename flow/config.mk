# ORFS design configuration of the converter's logic on sky130hd

export DESIGN_NAME = adc_digital
export DESIGN_NICKNAME = adc_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(ADC_ROOT)/rtl/adc_digital.sv $(ADC_ROOT)/rtl/adc_seq.sv $(ADC_ROOT)/rtl/adc_coi.sv
export VERILOG_TOP_PARAMS = N 256
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(ADC_ROOT)/flow/constraint.sdc

# Timing repair at both ends of the kit's Liberty
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.25

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55
