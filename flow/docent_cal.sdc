current_design docent_cal

# clock of the SAR ADC
set period 100.0
create_clock -name adc_clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks adc_clk]

# inputs and outputs each take a fifth of the period outside the block
set io_fraction 0.2
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$period * $io_fraction}] -clock adc_clk $inputs
set_output_delay [expr {$period * $io_fraction}] -clock adc_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# cell and wire delays 5 % long on late paths and 5 % short on early ones
set_timing_derate -late 1.05
set_timing_derate -early 0.95
