# Edits that tests/test_lvs.py applies to a fresh extraction of each cell. After an edit in
# `fails`, lase lvs must report the cell as a mismatch whose summary holds `summary`, and with
# `parse = true` it must have refused the netlist before netgen.

[[fails]]
name = "ebufn_2_ports_swapped"
cell = "ebufn_2"
edit = "swap_ports"
ports = ["A", "TE_B"]
summary = "lists the ports as TE_B A VGND VNB VPB VPWR Z, the kit CDL as A TE_B VGND VNB VPB VPWR Z"

# netgen finds this one, so lase's reader accepts a device without sizes.
[[fails]]
name = "nor4_1_device_without_sizes"
cell = "nor4_1"
edit = "remove_parameters"
device = "X0"
parameters = ["w", "l"]
summary = "has no matching property"

[[fails]]
name = "nor4_1_without_ends"
cell = "nor4_1"
edit = "remove_statement"
statement = ".ends"
summary = "subcircuit sky130_fd_sc_hd__nor4_1 has no .ends"
parse = true

[[fails]]
name = "nor4_1_cut_in_half"
cell = "nor4_1"
edit = "cut_in_half"
summary = "the last line has no end of line, so the netlist may be cut short"
parse = true

# After a match, this edit must make the match record stale, and a new compare must fail.
[[changed_after_match]]
name = "nor4_1_longer_device"
cell = "nor4_1"
edit = "set_parameter"
device = "X0"
parameter = "l"
value = "0.3"
summary = "l circuit1: 0.3"
