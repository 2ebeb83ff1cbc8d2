# Edits that tests/test_hidden_causes.py applies to a copy of the store in results/, which
# `lase leak --temp 25,110 ebufn_2 dlxtp_1` wrote on a fresh build. After each edit,
# `lase leak --from-store ebufn_2 dlxtp_1` must exit 1 with `message` as its one line, where
# {results} stands for the copy's results folder, and leave the store, fragments and libraries
# as they were.
#
# `double` writes each matched row again on the line after it, `delete` removes the matched rows,
# and `byte_order_mark` puts the UTF-8 byte order mark before the header. Each row of `rows`
# must match exactly one line of the file.

[[edit]]
name = "open_row_doubled"
file = "leakage.csv"
action = "double"
rows = [{ cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_110C_1v80", state = "10", condition = "open" }]
message = "results store {results}/leakage.csv lines 60 and 61 hold the same point, sky130_fd_sc_hd__ebufn_2 at tt_110C_1v80 state 10 condition open"

[[edit]]
name = "open_row_deleted"
file = "leakage.csv"
action = "delete"
rows = [{ cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_110C_1v80", state = "10", condition = "open" }]
message = "results store {results}/leakage.csv has no row of sky130_fd_sc_hd__ebufn_2 at tt_110C_1v80 state 10 (A&!TE_B) condition open; run lase leak without --from-store to measure it again"

[[edit]]
name = "hold_row_doubled"
file = "leakage.csv"
action = "double"
rows = [{ cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", state = "01", condition = "hold0_Z" }]
message = "results store {results}/leakage.csv lines 39 and 40 hold the same point, sky130_fd_sc_hd__ebufn_2 at tt_025C_1v80 state 01 condition hold0_Z"

[[edit]]
name = "hold_row_deleted"
file = "leakage.csv"
action = "delete"
rows = [{ cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_110C_1v80", state = "10", condition = "hold1_Z" }]
message = "results store {results}/leakage.csv has no row of sky130_fd_sc_hd__ebufn_2 at tt_110C_1v80 state 10 (A&!TE_B) condition hold1_Z; run lase leak without --from-store to measure it again"

[[edit]]
name = "whole_state_deleted"
file = "leakage.csv"
action = "delete"
rows = [
    { cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", state = "11", condition = "hold0_Z" },
    { cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", state = "11", condition = "hold1_Z" },
    { cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", state = "11", condition = "open" },
]
message = "results store {results}/leakage.csv has no row of sky130_fd_sc_hd__ebufn_2 at tt_025C_1v80 state 11 (A&TE_B) condition open, and 2 more of its rows; run lase leak without --from-store to measure it again"

[[edit]]
name = "latch_open_row_doubled"
file = "leakage.csv"
action = "double"
rows = [{ cell = "sky130_fd_sc_hd__dlxtp_1", corner = "tt_110C_1v80", state = "10_1", condition = "open" }]
message = "results store {results}/leakage.csv lines 36 and 37 hold the same point, sky130_fd_sc_hd__dlxtp_1 at tt_110C_1v80 state 10_1 condition open"

# On the old code this one wrote a tt_110C_1v80 library whose dlxtp_1 had five states of six.
[[edit]]
name = "latch_open_row_deleted"
file = "leakage.csv"
action = "delete"
rows = [{ cell = "sky130_fd_sc_hd__dlxtp_1", corner = "tt_110C_1v80", state = "10_1", condition = "open" }]
message = "results store {results}/leakage.csv has no row of sky130_fd_sc_hd__dlxtp_1 at tt_110C_1v80 state 10_1 (D&!GATE&Q) condition open; run lase leak without --from-store to measure it again"

[[edit]]
name = "latch_hold_row_deleted"
file = "leakage.csv"
action = "delete"
rows = [{ cell = "sky130_fd_sc_hd__dlxtp_1", corner = "tt_025C_1v80", state = "00_0", condition = "hold0_Q" }]
message = "results store {results}/leakage.csv has no row of sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80 state 00_0 (!D&!GATE&!Q) condition hold0_Q; run lase leak without --from-store to measure it again"

[[edit]]
name = "leakage_byte_order_mark"
file = "leakage.csv"
action = "byte_order_mark"
rows = []
message = "results store {results}/leakage.csv starts with a byte order mark, which lase neither writes nor reads"

[[edit]]
name = "capacitance_edge_deleted"
file = "capacitance.csv"
action = "delete"
rows = [{ cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", pin = "Z", side = "A&TE_B", stored = "", edge = "rise" }]
message = "results store {results}/capacitance.csv has no row of sky130_fd_sc_hd__ebufn_2 pin Z at tt_025C_1v80 side A&TE_B rise; run lase leak without --from-store to measure it again"

# On the old code this one wrote Z's capacitance from the other side state alone, 4.37 fF for 4.70 fF.
[[edit]]
name = "capacitance_side_state_deleted"
file = "capacitance.csv"
action = "delete"
rows = [
    { cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", pin = "Z", side = "A&TE_B", stored = "", edge = "fall" },
    { cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", pin = "Z", side = "A&TE_B", stored = "", edge = "rise" },
]
message = "results store {results}/capacitance.csv has no row of sky130_fd_sc_hd__ebufn_2 pin Z at tt_025C_1v80 side A&TE_B rise; run lase leak without --from-store to measure it again"

[[edit]]
name = "capacitance_row_doubled"
file = "capacitance.csv"
action = "double"
rows = [{ cell = "sky130_fd_sc_hd__ebufn_2", corner = "tt_025C_1v80", pin = "Z", side = "A&TE_B", stored = "", edge = "rise" }]
message = "results store {results}/capacitance.csv lines 45 and 46 hold the same point, sky130_fd_sc_hd__ebufn_2 pin Z at tt_025C_1v80 side A&TE_B rise"

[[edit]]
name = "latch_capacitance_stored_value_deleted"
file = "capacitance.csv"
action = "delete"
rows = [
    { cell = "sky130_fd_sc_hd__dlxtp_1", corner = "tt_110C_1v80", pin = "D", side = "!GATE", stored = "1.0", edge = "fall" },
    { cell = "sky130_fd_sc_hd__dlxtp_1", corner = "tt_110C_1v80", pin = "D", side = "!GATE", stored = "1.0", edge = "rise" },
]
message = "results store {results}/capacitance.csv has no row of sky130_fd_sc_hd__dlxtp_1 pin D at tt_110C_1v80 side !GATE stored 1 rise; run lase leak without --from-store to measure it again"

[[edit]]
name = "capacitance_byte_order_mark"
file = "capacitance.csv"
action = "byte_order_mark"
rows = []
message = "results store {results}/capacitance.csv starts with a byte order mark, which lase neither writes nor reads"
