# Control logic constraints

# Clock at 32 MHz
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Time BAND, PD and RST_N against CLK, so PD's release into the first synchroniser stage and the
# other flops' recovery are checked at both corners
set inputs [get_ports {band pd rst_n}]
set_input_delay -clock clk [expr {0.2 * $period}] $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_transition 0.5 [get_ports clk]

# Outputs go to the bias and switch drivers
set outputs [get_ports {mute imn_on omn_on}]
set_output_delay -clock clk [expr {0.2 * $period}] $outputs
set_load 0.02 $outputs
