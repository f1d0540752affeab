# ORFS design configuration of one lane slice on the stock asap7 platform,
# synthesised alone as the block that the top places 17 times.
# Paths are relative to the project's root (the flow is run from there).
export PLATFORM        = asap7
export DESIGN_NAME     = lane_slice
export DESIGN_NICKNAME = lane_slice

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(shell sed 's|^|$(KHODIE_ROOT)/|' $(KHODIE_ROOT)/rtl/files.f)
export SDC_FILE           = $(KHODIE_ROOT)/flow/lane_slice.sdc

export ABC_CLOCK_PERIOD_IN_PS = 1000

export CORNER  = WC
export CORNERS = WC BC
export WC_LIB_FILES = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES = $(BC_NLDM_LIB_FILES)

export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
