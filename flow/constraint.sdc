current_design dac_logic

# CLOCK
# CKB comes from the clock buffer's last inverter (8 um NMOS, 16 um PMOS), about a clkinv_16
create_clock -name CKB -period 10.0 [get_ports CKB]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_16 -pin Y [get_ports CKB]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DATA INPUTS
# D changes 0 to 2 ns after CK rises, which is CKB falling
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {D[*] RST_N}]
set_input_delay -clock CKB -clock_fall -max 2.0 [get_ports {D[*]}]
set_input_delay -clock CKB -clock_fall -min 0.0 [get_ports {D[*]}]

# RESET
# RST_N is released 1 to 5 ns after CKB rises, so recovery and removal at both registers are timed.
# The benches release it 2.5 ns after CKB rises.
set_input_delay -clock CKB -max 5.0 [get_ports RST_N]
set_input_delay -clock CKB -min 1.0 [get_ports RST_N]

# OUTPUTS TO THE LATCH DRIVERS
# The latch drivers sample on CK rising, half a period after R2 launches on CKB rising. The word must
# be there 1 ns before CK rises, and CKB rising lags CK falling by up to 0.12 ns (ss, -40 C, 1.62 V).
# -min -0.5 asks the word to stay 0.5 ns past CK rising, for the latch's hold time and that skew.
# Each output drives one latch input and its route, taken as 50 fF until the top level is drawn
set_load 0.05 [all_outputs]
set_output_delay -clock CKB -clock_fall -max 1.12 [all_outputs]
set_output_delay -clock CKB -clock_fall -min -0.5 [all_outputs]
