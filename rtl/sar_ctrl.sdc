# sar_ctrl timing constraints

current_design sar_ctrl

# Clock
# sar_ctrl has rising-edge and falling-edge registers, so every half cycle is a path. The clock
# reaches the synchronisers through the kit and2 with en, and the rest through the clock gate
# behind it, and timing follows it through both cells.
set period 125.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port groups
set analog_controls [get_ports {smp_top smp_bot drv_en dac[*] share cmp_en}]
set bus_outputs [get_ports {data[*] valid}]
set static_inputs [get_ports ns_en]
set synchronised_inputs [get_ports {rst_n en}]

# Drivers and loads
# dcmp comes from the latch through a buf_1, the other inputs from buf_2 cells of the microcontroller.
# Every analog control line drives a buf_2 and an inv_2 of the interface (6.5 fF) and up to 100 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en ns_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports dcmp]
set_load 0.015 [concat $analog_controls [get_ports ns_clr]]
set_load 0.010 $bus_outputs
set_max_transition 1.5 [current_design]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port budgets from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The latch fires on the falling edge and its set-reset output settles about 10 ns later.
# It then holds through the next rising edge, which registers the decision.
set_input_delay {*}$outside -clock_fall -max 12.0 [get_ports dcmp]
set_input_delay {*}$outside -clock_fall -min 2.0 [get_ports dcmp]

# Both edges switch the analog controls, and the kit buffers and the switches behind them
# must have settled 20 ns before the next edge of either polarity.
set_output_delay {*}$outside -max 20.0 $analog_controls
set_output_delay {*}$outside -min 0.0 $analog_controls
set_output_delay {*}$outside -clock_fall -max 20.0 -add_delay $analog_controls
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay $analog_controls

# The code and valid are registered by the microcontroller on its next rising edge.
set_output_delay {*}$outside -max 25.0 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# ns_en is static, so its paths (share_armed and the combinational ns_clr) get a 10 ns bound and
# no hold check.
set_max_delay 10.0 -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# rst_n and en are asynchronous. They clear the synchronisers at once and are released through
# two flops, where only the first can go metastable and the second holds a cleared value until the
# next edge, so no path from either pin has a timing requirement. en's gating check at the and2
# goes with them, because a runt there reaches only the first synchroniser flops. The synchronised
# reset that leaves reset_sync is a clocked path, and its recovery and removal are timed.
set_false_path -from $synchronised_inputs
