# noosar build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
HD_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# sar_ctrl instantiates the kit's and2 and clock gate, so Icarus takes the kit's functional
# models as libraries and elaborates only the cells in use
HD_MODELS := -DFUNCTIONAL -DUNIT_DELAY= -l $(HD_VERILOG)/primitives.v -l $(HD_VERILOG)/sky130_fd_sc_hd.v

# Yosys's abc can hang with a long TMPDIR
export TMPDIR := /tmp

# ngspice's d_cosim compares the first output of the logic with storage it never initialised
# (doc/failures.md), so new heap memory is filled with a byte that is no valid logic value.
export MALLOC_PERTURB_ := 165

.PHONY: all rtl model layout plots sim test unit signoff clean mismatch crossings overrange mimmatch modelmismatch

all: rtl model layout

# Conversion logic
rtl: build/rtl/sar_ctrl.vvp build/rtl/sar_ctrl_hd.v build/rtl/sar_ctrl_hd.spice

build/rtl:
	mkdir -p $@

build/rtl/sar_ctrl.vvp: rtl/sar_ctrl_cosim.sv rtl/sar_ctrl.sv | build/rtl
	iverilog -g2012 -s sar_ctrl_cosim -o $@ $^ $(HD_MODELS)

build/rtl/sar_ctrl_hd.v build/rtl/sar_ctrl_hd.json &: rtl/sar_ctrl.sv scripts/sar_ctrl_synth.tcl | build/rtl
	yosys -q -l build/rtl/sar_ctrl_synth.log -c scripts/sar_ctrl_synth.tcl

build/rtl/sar_ctrl_hd.spice: build/rtl/sar_ctrl_hd.json scripts/hd_spice.tcl
	tclsh scripts/hd_spice.tcl $< $(HD_SPICE) $@ sar_ctrl_hd

# Real-number model around sar_ctrl
model: build/model/model_run.vvp

build/model/model_run.vvp: model/model_run.sv model/noosar_model.sv rtl/sar_ctrl.sv
	mkdir -p build/model
	iverilog -g2012 -s model_run -o $@ $^ $(HD_MODELS)

# Every analog leaf, drawn from the kit's generators
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
layout: $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# Each script keeps its cells in its own folder. Magic goes on after a Tcl error, so the old
# GDS and cells are removed first and a missing GDS fails the rule.
build/layout/%.gds: layout/%.tcl scripts/magic_layout.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	test -s $@

# Pictures in doc/: cdac_array.png and blocks.png (preamp, latch, ns_switch, sampler and
# cdac_driver) are drawn by
# scripts/layout_png.py from the built GDS, and spectrum.png and share.png by scripts/plots.tcl
# from a model and adc run at typical
plots: rtl model doc/cdac_array.png doc/blocks.png
	command -v gnuplot >/dev/null || apt-get install -y -qq gnuplot-nox
	signoff sim signoff/noosar.toml model adc --corner typical --samples 0 -j 2 --out build/plots/run
	tclsh scripts/plots.tcl build/plots/run/spec doc

doc/cdac_array.png: build/layout/cdac_array.gds scripts/layout_png.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout_png.py $@ $<

BLOCKS_GDS := build/layout/preamp.gds build/layout/latch.gds build/layout/ns_switch.gds \
	build/layout/sampler.gds build/layout/cdac_driver.gds
doc/blocks.png: $(BLOCKS_GDS) scripts/layout_png.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) scripts/layout_png.py $@ $(BLOCKS_GDS)

# Eight levels at typical, codes and their errors
# The supply is pinned at its typical 1.8 V, so the row held at 1.62 V adds no second run.
sim: rtl model layout
	signoff sim signoff/noosar.toml adc --corner typical --at vdd=1.8 -j 1 --out build/sim
	@tclsh scripts/sim_table.tcl build/sim/spec/adc/typical_vdd_1.8/command.log

# Records for the datasheet, outside CI (doc/corners.md)
RECORDS := records/noosar_records.toml
BENCHES_SHORT := adc coefficients comparator droop

mismatch: rtl model layout
	signoff sim $(RECORDS) adc --corner typical --samples 10 -j 2 --out build/records/mismatch

crossings: rtl model layout
	signoff sim signoff/noosar.toml $(BENCHES_SHORT) --corner slow --at temp=125 --samples 0 -j 2 --out build/records/slow_hot
	signoff sim signoff/noosar.toml $(BENCHES_SHORT) --corner fast --at temp=-40 --samples 0 -j 2 --out build/records/fast_cold
	signoff sim signoff/noosar.toml $(BENCHES_SHORT) --corner slow --at vdd=1.98 --samples 0 -j 2 --out build/records/slow_high
	signoff sim signoff/noosar.toml $(BENCHES_SHORT) --corner fast --at vdd=1.62 --samples 0 -j 2 --out build/records/fast_low
	signoff sim $(RECORDS) carries --corner fast -j 1 --out build/records/carries

overrange: rtl model layout
	signoff sim $(RECORDS) overrange_high overrange_low --corner typical -j 2 --out build/records/overrange

mimmatch: rtl model layout
	signoff sim $(RECORDS) model_mim --corner typical --samples 30 -j 2 --out build/records/mimmatch

modelmismatch: rtl model layout
	signoff sim signoff/noosar.toml model --corner slow --samples 30 -j 2 --out build/records/model_slow
	signoff sim signoff/noosar.toml model --corner fast --samples 30 -j 2 --out build/records/model_fast

# Own tests of the project's measurement scripts
unit:
	tclsh scripts/run_tests.tcl tests/test_adc_post.tcl tests/logic_power_test.tcl \
		tests/test_deck.tcl tests/test_model_run.tcl tests/flow_reports_test.tcl tests/test_logic.tcl \
		tests/test_spectrum.tcl tests/test_hd_spice.tcl tests/test_standby_power.tcl \
		tests/test_sim_table.tcl tests/test_model_params.tcl

# Sign-off of every configuration, then the open items
signoff: rtl model layout
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl model unit signoff

clean:
	rm -rf build
