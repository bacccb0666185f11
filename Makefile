# noosar build

PDK_ROOT ?= /opt/pdk
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# Yosys's abc can hang with a long TMPDIR
export TMPDIR := /tmp

.PHONY: all rtl sim test unit signoff clean

all: rtl

# Conversion logic
rtl: build/rtl/sar_ctrl.vvp build/rtl/sar_ctrl_hd.v build/rtl/sar_ctrl_hd.spice

build/rtl:
	mkdir -p $@

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv | build/rtl
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $^

build/rtl/sar_ctrl_hd.v build/rtl/sar_ctrl_hd.json &: rtl/sar_ctrl.sv scripts/sar_ctrl_synth.tcl | build/rtl
	yosys -q -l build/rtl/sar_ctrl_synth.log -c scripts/sar_ctrl_synth.tcl

build/rtl/sar_ctrl_hd.spice: build/rtl/sar_ctrl_hd.json scripts/hd_spice.tcl
	tclsh scripts/hd_spice.tcl $< $(HD_SPICE) $@ sar_ctrl_hd

# Eight levels at typical, codes and their errors
sim: rtl
	signoff sim signoff/noosar.toml adc --corner typical

# Own tests of the project's measurement scripts
unit:
	tclsh scripts/run_tests.tcl tests/test_adc_post.tcl tests/logic_power_test.tcl

# Sign-off of every configuration, then the open items
signoff: rtl
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl unit signoff

clean:
	rm -rf build
