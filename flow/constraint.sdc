# unaset host port and self-test, timed against the macro's CSB fall

set clk_period 12.5
create_clock -name clk -period $clk_period [get_ports clk]

# CSB falls on the falling edge of clk and rises on the next rising edge, so it
# is forwarded as a copy of clk. Its propagated latency then holds the whole
# path from clk through the CSB gate to the pin.
create_generated_clock -name csb -source [get_ports clk] -edges {1 2 3} [get_ports csb]

# The CSB gate passes the low clock while launched is 1, so launched must move
# only while clk is high at the gate: after clk rises there and before it
# falls. OpenSTA infers no clock gating check on this gate, so two data checks
# time it. A data check pairs the launch with the related edge of the cycle
# before, so the setup check is moved to the falling edge after the launch and
# the hold check to the rising edge of the launch itself. OpenSTA warns that
# port.csb_gate/B is not a path endpoint, and applies both to the data checks.
set_data_check -rise_from [get_pins port.csb_gate/A_N] -to [get_pins port.csb_gate/B] -hold 0.0
set_data_check -fall_from [get_pins port.csb_gate/A_N] -to [get_pins port.csb_gate/B] -setup 0.0
set_multicycle_path -setup 1 -to [get_pins port.csb_gate/B]
set_multicycle_path -hold -1 -to [get_pins port.csb_gate/B]

# Macro inputs against the CSB fall. The macro is ready again within its 5 ns
# cycle and CSB falls once a period, so no fall comes before READY and the fall
# is the reference for hold too.
set macro_inputs [get_ports {web a[*] d[*]}]
set_output_delay -clock csb -clock_fall -max 0.3 $macro_inputs
set_output_delay -clock csb -clock_fall -min -0.6 $macro_inputs

# Macro output, valid within the access limit of the CSB fall
set_input_delay -clock csb -clock_fall -max 5.0 [get_ports {q[*]}]
set_input_delay -clock csb -clock_fall -min 0.0 [get_ports {q[*]}]

# SoC side, a fifth of the period each way, inputs held 0.5 ns
set soc_inputs [get_ports {rst_n req we addr[*] wdata[*] bist_start}]
set soc_outputs [get_ports {rdata[*] rvalid bist_busy bist_done bist_pass bist_fail_*}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $soc_inputs
set_input_delay -clock clk -min 0.5 $soc_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $soc_outputs
set_output_delay -clock clk -min 0.0 $soc_outputs

# Drivers, 10 fF loads and 5% derates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
