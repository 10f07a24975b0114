current_design almos_sequencer
create_clock -name strobe -period 10.0000 [get_ports {STROBE}]
set_timing_derate -late 1.0500
