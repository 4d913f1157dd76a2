# attune.timing sets liberty, netlist, top, spef, period, input_delay, output_delay, input_slew, load
# and derates (cell, late, early, ...), and reads the worst path that report_checks prints
read_liberty $liberty
read_verilog $netlist
link_design $top
read_spef $spef

# a virtual clock times the ports against each other
create_clock -name virtual -period $period
set_input_delay $input_delay -clock virtual [all_inputs]
set_output_delay $output_delay -clock virtual [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $load [all_outputs]

foreach {cell late early} $derates {
  set cells [get_lib_cells */$cell]
  set_timing_derate -late -cell_delay $late $cells
  set_timing_derate -early -cell_delay $early $cells
}

report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 4
puts "attune-timing done"
