foreach name {LASE_LIBRARY LASE_NETLIST LASE_TOP} {
  if {![info exists ::env($name)]} {
    puts "missing setting $name"
    exit 2
  }
}

read_liberty $::env(LASE_LIBRARY)
read_verilog $::env(LASE_NETLIST)
link_design $::env(LASE_TOP)

# instances and their cells
set count 0
foreach instance [get_cells *] {
  puts "instance [get_full_name $instance] [get_property $instance ref_name]"
  incr count
}
puts "instances $count"
