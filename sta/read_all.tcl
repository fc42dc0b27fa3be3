# Read every written Liberty and SPEF

# Run it from the project folder. Every corner's library holds the same cell names, and one
# OpenSTA process would link each SPEF to the first library read, so the script starts itself
# again for each corner with PRONG_CORNER set.
if {![info exists ::env(PRONG_CORNER)]} {
  set corners [lsort [glob -nocomplain -directory build/lib -tails -type d *]]
  set spefs [glob -nocomplain build/paths/*/*/*/*.spef]
  if {[llength $corners] == 0} {
    puts "Error: no library under build/lib"
    exit 1
  }
  if {[llength $spefs] == 0} {
    puts "Error: no SPEF under build/paths"
    exit 1
  }
  set failed {}
  foreach corner $corners {
    set ::env(PRONG_CORNER) $corner
    set status [catch {exec [info nameofexecutable] -no_splash -exit [info script] 2>@1} output]
    puts $output
    if {$status} {
      lappend failed $corner
    }
  }
  if {[llength $failed]} {
    puts "read_all: FAILED at [join $failed {, }]"
    exit 1
  }
  puts "read_all: every library and SPEF read with no warning or error"
  exit 0
}

set corner $::env(PRONG_CORNER)
set problems 0

# read one file, failing on any message
proc read_quietly {what command} {
  global problems
  sta::redirect_string_begin
  set status [catch {uplevel #0 $command} error]
  set messages [sta::redirect_string_end]
  if {$status} {
    append messages "\n$error"
  }
  if {$status || [regexp {Warning|Error} $messages]} {
    puts "  FAILED $what"
    foreach line [split [string trim $messages] "\n"] {
      puts "    $line"
    }
    incr problems
  } else {
    puts "  read $what"
  }
}

puts "corner $corner"
set library build/lib/$corner/prong_$corner.lib
if {![file exists $library]} {
  puts "  FAILED: $library is missing"
  exit 1
}
read_quietly $library [list read_liberty $library]

set count 0
foreach spef [lsort [glob -nocomplain build/paths/*/$corner/*/*.spef]] {
  set folder [file dirname $spef]
  set top [file rootname [file tail $spef]]
  set verilog [file join $folder $top.v]
  read_quietly $verilog [list read_verilog $verilog]
  read_quietly "$top linked" [list link_design $top]
  read_quietly $spef [list read_spef $spef]
  incr count
}
puts "  $corner: 1 library and $count SPEF file(s), $problems problem(s)"
exit [expr {$problems > 0}]
