# Each design is mapped with every written library that holds a cell of each kind it needs.
# The kinds are those of lase map: latch, buffer, inverter and two_input_gate.

[[design]]
name = "transparent_latch"
file = "transparent_latch.v"
top = "transparent_latch"
needs = ["latch"]

[[design]]
name = "comparator"
file = "comparator.v"
top = "comparator"
needs = ["buffer", "inverter", "two_input_gate"]
