flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
rtl_dir := $(abspath $(flow_dir)/../rtl)
lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bootick_flow
export DESIGN_NICKNAME = bootick
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(rtl_dir)/control.sv $(rtl_dir)/lsb_ring.sv \
  $(rtl_dir)/msb_chain.sv $(rtl_dir)/encoder.sv $(rtl_dir)/bootick_logic.sv \
  $(flow_dir)/bootick_flow.sv
export SDC_FILE = $(flow_dir)/bootick.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA = 0 0 90 90
export CORE_AREA = 10 10 80 80
export PLACE_DENSITY = 0.5

export OR_SEED = 11
export HOLD_SLACK_MARGIN = 0.1

# token delay locked against repair
export PRE_FLOORPLAN_TCL = $(flow_dir)/keep_delay.tcl
export PRE_CTS_TCL = $(flow_dir)/release_delay.tcl
export POST_CTS_TCL = $(flow_dir)/keep_delay.tcl
