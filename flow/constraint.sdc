current_design almos_sequencer

set period 10.0
set io_delay [expr {0.2 * $period}]

create_clock -name strobe -period $period [get_ports STROBE]

set_input_delay $io_delay -clock strobe [all_inputs -no_clocks]
set_output_delay $io_delay -clock strobe [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
