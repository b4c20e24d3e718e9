set period 125.0
set io_fraction 0.2

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORTS
# A fifth of the period (25 ns) outside the block at every port: the analog side adds only a kit
# buffer, a latch or the comparator's SR latch, a few ns. D leaves the SR latch at the decision, a
# few ns before CLK rises, and storc_recon samples it on the falling edge, so it is budgeted from the
# rising edge, half a period ahead of its capture.
set_input_delay [expr {$io_fraction * $period}] -max -clock clk [get_ports {d avg[*]}]
set_input_delay 0 -min -clock clk [get_ports {d avg[*]}]

# rst_n and cal are asynchronous and meet two-flop synchronisers only; the bound keeps their wires
# short, and no hold or removal check applies
set_input_delay 0 -clock clk [get_ports {rst_n cal}]
set_max_delay -ignore_clock_latency [expr {$io_fraction * $period}] -from [get_ports {rst_n cal}]
set_false_path -hold -from [get_ports {rst_n cal}]

# ph2 roles leave on the rising edge and storc_drv latches them in PH1: they must be there before
# its latch closes on the falling edge
set ph2_roles [get_ports {a_trkin a_trkout a_trkzero a_hold a_amp b_trkin b_trkout b_trkzero b_hold b_amp ota_hold2}]
set_output_delay [expr {$io_fraction * $period}] -max -clock clk -clock_fall $ph2_roles
set_output_delay 0 -min -clock clk -clock_fall $ph2_roles

# ph1 roles leave on the falling edge and the latch closes on the rising edge
set ph1_roles [get_ports {a_rst a_trkin1 b_rst b_trkin1 force_en force_bit}]
set_output_delay [expr {$io_fraction * $period}] -max -clock clk $ph1_roles
set_output_delay 0 -min -clock clk $ph1_roles

# code outputs are read on the rising edge
set code_outputs [get_ports {dout[*] drdy cal_busy}]
set_output_delay [expr {$io_fraction * $period}] -max -clock clk $code_outputs
set_output_delay 0 -min -clock clk $code_outputs
