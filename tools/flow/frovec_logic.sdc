# frovec logic: ctrl_regs and phase_decoder
set period 20.0
set budget [expr {0.2 * $period}]

# Clocks
create_clock -name CLK -period $period [get_ports CLK]
# LOAD is a strobe that rises at a falling CLK edge, at most once a CLK period, so it is
# timed as a clock of the same period shifted by half of it. The shadow then has half a
# period of setup and of hold in front of the PHASE stage.
create_clock -name LOAD -period $period -waveform [list [expr {$period / 2}] $period] [get_ports LOAD]
# TLOAD is a strobe of the production trim, taken as no more often than CLK
create_clock -name TLOAD -period $period [get_ports TLOAD]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# Input budgets
set phase_inputs [get_ports {PHASE_IN[*] EN_IN RST_N}]
set trim_inputs [get_ports {TRIM_IN[*] QTRIM_IN[*]}]
set_input_delay -clock CLK -max $budget $phase_inputs
set_input_delay -clock CLK -min 0 $phase_inputs
set_input_delay -clock TLOAD -max $budget $trim_inputs
set_input_delay -clock TLOAD -min 0 $trim_inputs

# Output budgets
# The decoder outputs steer the bias DAC. They must settle within a period of the last
# strobe that moved them, so they are held against both LOAD and TLOAD.
set_output_delay -clock LOAD $budget [all_outputs]
set_output_delay -clock TLOAD $budget -add_delay [all_outputs]
