# sar_ctrl on sky130hd through the kit's stock OpenROAD flow
CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(CONFIG_DIR)/../rtl/sar_ctrl.sv
export SDC_FILE = $(CONFIG_DIR)/constraint.sdc

# repair at both ends of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib \
                        $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib \
                        $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# We keep out every flop with a set input. They take about 1.3 ns from clock
# to Q at ss_n40C_1v60 against 0.8 ns for dfrtp_1, and that time ends up in
# the d_cosim delay of the converter benches. Yosys then builds the registers
# that reset to 1 from reset flops and inverters. The delay cells go too,
# because the resizer put them in as port buffers.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
export OR_SEED = 7
