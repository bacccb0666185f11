# Synthesis of sar_ctrl on sky130_fd_sc_hd, run as: yosys -c scripts/sar_ctrl_synth.tcl

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# Kit cells instantiated in the RTL stay as they are
yosys read_liberty -lib $liberty
yosys read_slang rtl/sar_ctrl.sv
yosys hierarchy -check -top sar_ctrl
yosys synth -top sar_ctrl -flatten

# Mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Constants and port-to-port nets get real cells, so the SPICE netlist needs no shorts
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys opt_clean -purge

yosys tee -o $out/sar_ctrl_hd.stat stat -liberty $liberty
yosys write_verilog -noattr $out/sar_ctrl_hd.v

# The kit's cell views are left out of the JSON, which must hold sar_ctrl alone
yosys delete =A:blackbox
yosys write_json $out/sar_ctrl_hd.json
