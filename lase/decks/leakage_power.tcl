foreach name {LASE_LIBRARY LASE_NETLIST LASE_TOP LASE_STATES LASE_BOUND} {
  if {![info exists ::env($name)]} {
    puts "missing setting $name"
    exit 2
  }
}
set bound $::env(LASE_BOUND)
if {![string is double -strict $bound] || $bound <= 0} {
  puts "bound $bound is not a positive number"
  exit 2
}

read_liberty $::env(LASE_LIBRARY)
read_verilog $::env(LASE_NETLIST)
link_design $::env(LASE_TOP)

# design inputs
set inputs {}
foreach port [get_ports *] {
  if {[get_property $port direction] eq "input"} {
    lappend inputs [get_full_name $port]
  }
}
set inputs [lsort $inputs]
set instance [get_cells *]
if {[llength $instance] != 1} {
  puts "the design holds [llength $instance] instances, expected one"
  exit 2
}
set instance [get_full_name $instance]

proc reported_leakage {} {
  sta::redirect_string_begin
  report_power -format json -digits 10
  set text [sta::redirect_string_end]
  if {![regexp {"Total": \{[^\}]*"leakage": ([^,\s]+),} $text -> leakage]
      || ![string is double -strict $leakage]} {
    puts "no total leakage in the power report"
    exit 2
  }
  return $leakage
}

set states [open $::env(LASE_STATES)]
set count 0
set failed 0
while {[gets $states line] >= 0} {
  if {![string is list $line] || [llength $line] != 3} {
    puts "state line is not a when, a total and a pin list: $line"
    exit 2
  }
  lassign $line when expected bits
  if {![string is double -strict $expected] || $expected <= 0} {
    puts "state $when has expected total $expected, not a positive number"
    exit 2
  }
  if {[llength $bits] % 2 != 0 || [lsort [dict keys $bits]] ne $inputs} {
    puts "state $when sets {$bits}, not every input of the design once: $inputs"
    exit 2
  }

  # state
  dict for {pin bit} $bits {
    if {$bit ne "0" && $bit ne "1"} {
      puts "state $when sets $pin to $bit, not 0 or 1"
      exit 2
    }
    set_case_analysis $bit [get_ports $pin]
  }
  # Check that each value reached the instance pin, so that a port left unconnected in the netlist cannot pass.
  dict for {pin bit} $bits {
    set reached [sta::pin_sim_logic_value [get_pins $instance/$pin]]
    if {$reached ne $bit} {
      puts "state $when sets $pin to $bit, and $instance/$pin sees $reached"
      exit 2
    }
  }

  # comparison
  set reported [reported_leakage]
  set error [expr {abs($reported - $expected) / $expected}]
  set verdict [expr {$error <= $bound ? "pass" : "fail"}]
  if {$verdict eq "fail"} {
    incr failed
  }
  incr count
  puts [format "state %s expected %.10e reported %.10e error %.3e %s" $when $expected $reported $error $verdict]

  # OpenSTA does not recompute the power after unset_case_analysis alone, so the leakage is read
  # only after every input of the next state has been set again.
  foreach pin [dict keys $bits] {
    unset_case_analysis [get_ports $pin]
  }
}
close $states

puts [format "states %d failed %d bound %.3e" $count $failed $bound]
if {$count == 0 || $failed > 0} {
  exit 1
}
