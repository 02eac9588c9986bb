# fp_pair_loader takes fp_loader's flow settings, constraints and repair after the clock tree
include $(dir $(lastword $(MAKEFILE_LIST)))../fp_loader/config.mk

export DESIGN_NAME = fp_pair_loader
export DESIGN_NICKNAME = fp_pair_loader
export VERILOG_FILES += $(abspath $(loader_flow_dir)/../../rtl/fp_pair_loader.sv)
