# shift register at one corner: the written Liberty files, the mapped netlist and one line an arrival
# set by the caller: libs, netlist, period, clock_slew, input_slew, load (ns and pF)
foreach lib $libs {
  read_liberty $lib
}
read_verilog $netlist
link_design shift_register

# the latch's gate is a clock of the same period and opposite phase
create_clock -name clk -period $period [get_ports clk]
create_clock -name gate -period $period -waveform [list [expr {$period / 2.0}] $period] [get_ports gate]
set_clock_transition $clock_slew [all_clocks]

set inputs [get_ports {d rst_n de scd sce set_n clr_n}]
set_input_delay 0 -clock clk $inputs
set_input_transition $input_slew $inputs
set outputs [get_ports {q1 q2 q3 q4 q5}]
set_output_delay 0 -clock clk $outputs
set_load $load $outputs

puts "pocv [sta::pocv_mode] [sta::pocv_quantile]"
foreach port {q1 q2 q3 q4 q5} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -${edge}_to [get_ports $port] -path_delay max]
    if {[llength $ends] != 1} {
      error "$port $edge: [llength $ends] paths"
    }
    set end [lindex $ends 0]
    set start [lindex [[$end path] pins] end]
    puts "arrival $port $edge [$end data_arrival_time] [get_full_name $start]"
  }
}
