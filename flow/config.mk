# sar_logic (controller and radix correction) on sky130hd through the kit's stock OpenROAD flow
CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd
export VERILOG_FILES = $(addprefix $(CONFIG_DIR)/../rtl/,scan_flop.sv clock_branch.sv sar_ctrl.sv sar_correct.sv sar_logic.sv)
export VERILOG_INCLUDE_DIRS = $(CONFIG_DIR)/../rtl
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
# because the resizer put them in as port buffers. So do the slowest gates,
# the wide ORs and NORs, the 2111 and 41 AOI types, the three-input XORs and
# mux4: each takes about 1.1 ns or more at ss_n40C_1v60 into 10 fF, as long as
# two simpler gates, and the correction's cycle 11 has no room for them.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__clkdlybuf4s18_2 \
    sky130_fd_sc_hd__clkdlybuf4s25_1 sky130_fd_sc_hd__clkdlybuf4s25_2 \
    sky130_fd_sc_hd__clkdlybuf4s50_1 sky130_fd_sc_hd__clkdlybuf4s50_2 \
    $(addprefix sky130_fd_sc_hd__,or3* or4* nor4* a2111* o2111* o41* o311ai_0 xor3* xnor3* mux4* a222oi*)

# Yosys's own adders, not the kit's full-adder cells: a chain of those takes
# about 1 ns a bit at ss_n40C_1v60, and the correction's 19-bit sum must
# settle within one cycle.
export ADDER_MAP_FILE :=

# Ports that drive the ladder come straight from their flops. An output
# buffer adds about 0.3 ns to the clock-to-output that the converter benches
# take as their d_cosim delay.
export BUFFER_PORTS_ARGS = -inputs

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
export OR_SEED = 7
