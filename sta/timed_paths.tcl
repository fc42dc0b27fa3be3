# Timed path: OpenSTA delay and path decks

# check the variables that `prong paths` sets
foreach name {PRONG_LIBERTY PRONG_VERILOG PRONG_TOP PRONG_SPEF PRONG_SDC PRONG_FROM PRONG_TO PRONG_SUBCKTS PRONG_MODELS PRONG_DECKS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "Error: timed_paths.tcl needs $name"
    exit 1
  }
}

# Leave sta_cond_default_arcs_enabled at 1. Under case analysis OpenSTA 3.1 already disables a
# pin's group without when once the constants decide its conditional groups, and with 0 it also
# drops the only group of a one-state pin in a cell that has conditional groups (OAI21xp5 A1).
read_liberty $::env(PRONG_LIBERTY)
read_verilog $::env(PRONG_VERILOG)
link_design $::env(PRONG_TOP)
read_spef $::env(PRONG_SPEF)
read_sdc $::env(PRONG_SDC)

set from $::env(PRONG_FROM)
set to $::env(PRONG_TO)

# report OpenSTA's path delay as it stands, for the record
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_from [get_ports $from] -to [get_ports $to] -unconstrained]
  if {[llength $ends] != 1} {
    puts "Error: [llength $ends] paths from $from ($edge) to $to"
    exit 1
  }
  puts "prong: as_is $edge [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]"
}

# Disable every cell edge that OpenSTA itself holds disabled by a constant. OpenSTA 3.1.0 still
# merges the slews of such edges into their output pin, both those from a held pin and the
# conditional groups whose when the constants make false, although it times no arrival through
# them, so each stage would take the slew of a state that the path does not hold.
set disabled 0
foreach edge [sta::disabled_edges_sorted] {
  if {[$edge role] ne "wire" && [$edge is_disabled_constant]} {
    set_disable_timing $edge
    incr disabled
  }
}
puts "prong: disabled $disabled"

foreach edge {rise fall} {
  # report the path
  puts "prong: path $edge"
  report_checks -${edge}_from [get_ports $from] -to [get_ports $to] -unconstrained \
    -fields {slew cap input_pins} -digits 4
  puts "prong: end path $edge"

  # report the delay calculation of each gate on it
  set ends [find_timing_paths -${edge}_from [get_ports $from] -to [get_ports $to] -unconstrained]
  if {[llength $ends] != 1} {
    puts "Error: [llength $ends] paths from $from ($edge) to $to"
    exit 1
  }
  set pins {}
  foreach point [get_property [lindex $ends 0] points] {
    lappend pins [get_full_name [get_property $point pin]]
  }
  for {set i 0} {$i + 1 < [llength $pins]} {incr i} {
    set input [lindex $pins $i]
    set output [lindex $pins [expr {$i + 1}]]
    set instance [file dirname $input]
    if {$instance ne "." && $instance eq [file dirname $output]} {
      puts "prong: dcalc $edge $input $output"
      report_dcalc -from $input -to $output -digits 4
      puts "prong: end dcalc"
    }
  }

  # write the path deck
  write_path_spice -path_args [list -${edge}_from $from -to $to -unconstrained] \
    -spice_file [file join $::env(PRONG_DECKS) $edge.sp] \
    -lib_subckt_file $::env(PRONG_SUBCKTS) -model_file $::env(PRONG_MODELS) \
    -power VDD -ground VSS -simulator ngspice
}
puts "prong: done"
