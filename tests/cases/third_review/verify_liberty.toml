# Edits that tests/test_verify.py makes to a copy of the library that lase leak writes for ebufn_2 at
# tt_025C_1v80. Each edit sets one attribute of the cell, or of one of its pins:
#   error   the written value is set so that the simulated one differs from it by this share of it,
#           with the written value the higher of the two for `above = true` and the lower otherwise
#   factor  the written value is multiplied by it
#   text    the value is replaced by this text
#   remove  the attribute is taken out
# lase verify must exit with `status` and, on status 1, print `says`.

# pin capacitance, compared with a second simulation

[[edit]]
name = "rise_just_past_one_percent_above"
pin = "A"
attribute = "rise_capacitance"
error = 0.0101
above = true
status = 1
says = "1 of 3 pins miss 1% in capacitance; first ebufn_2 at tt_025C_1v80, pin A rise edge: rise_capacitance Liberty"

[[edit]]
name = "rise_just_inside_one_percent_above"
pin = "A"
attribute = "rise_capacitance"
error = 0.0099
above = true
status = 0

[[edit]]
name = "fall_just_past_one_percent_below"
pin = "TE_B"
attribute = "fall_capacitance"
error = 0.0101
above = false
status = 1
says = "pin TE_B fall edge: fall_capacitance Liberty"

[[edit]]
name = "fall_just_inside_one_percent_below"
pin = "TE_B"
attribute = "fall_capacitance"
error = 0.0099
above = false
status = 0

[[edit]]
name = "three_state_output_just_past_one_percent"
pin = "Z"
attribute = "capacitance"
error = 0.0101
above = true
status = 1
says = "pin Z both edges: capacitance Liberty"

[[edit]]
name = "three_state_output_just_inside_one_percent"
pin = "Z"
attribute = "capacitance"
error = 0.0099
above = false
status = 0

[[edit]]
name = "rise_capacitance_missing"
pin = "A"
attribute = "rise_capacitance"
remove = true
status = 1
says = "cell sky130_fd_sc_hd__ebufn_2 pin A has no rise_capacitance attribute, expected one"

[[edit]]
name = "capacitance_missing_on_the_three_state_output"
pin = "Z"
attribute = "capacitance"
remove = true
status = 1
says = "cell sky130_fd_sc_hd__ebufn_2 pin Z has no capacitance attribute, expected one"

[[edit]]
name = "fall_capacitance_a_word"
pin = "A"
attribute = "fall_capacitance"
text = '"many"'
status = 1
says = 'pin A has fall_capacitance "many" in quotes, not a finite number'

[[edit]]
name = "capacitance_zero"
pin = "TE_B"
attribute = "capacitance"
text = "0.0"
status = 1
says = "pin TE_B has capacitance 0, not a positive number"

[[edit]]
name = "three_state_removed_from_an_output_with_capacitance"
pin = "Z"
attribute = "three_state"
remove = true
status = 1
says = "pin Z has rise_capacitance, but an output without three_state has no measured capacitance"

[[edit]]
name = "three_state_true_in_no_state"
pin = "Z"
attribute = "three_state"
text = '"TE_B&!TE_B"'
status = 1
says = 'pin Z has three_state "TE_B&!TE_B", which is true in no input state'

# cell_leakage_power, compared with the mean of the written leakage_power values

[[edit]]
name = "cell_leakage_power_times_ten"
attribute = "cell_leakage_power"
factor = 10.0
status = 1
says = "cell sky130_fd_sc_hd__ebufn_2 has cell_leakage_power"

[[edit]]
name = "cell_leakage_power_just_past_one_percent_above"
attribute = "cell_leakage_power"
factor = 1.0101
status = 1
says = "1.01% apart, beyond 1%"

[[edit]]
name = "cell_leakage_power_just_inside_one_percent_above"
attribute = "cell_leakage_power"
factor = 1.0099
status = 0

[[edit]]
name = "cell_leakage_power_just_past_one_percent_below"
attribute = "cell_leakage_power"
factor = 0.9899
status = 1
says = "1.01% apart, beyond 1%"

[[edit]]
name = "cell_leakage_power_just_inside_one_percent_below"
attribute = "cell_leakage_power"
factor = 0.9901
status = 0

[[edit]]
name = "cell_leakage_power_missing"
attribute = "cell_leakage_power"
remove = true
status = 1
says = "cell sky130_fd_sc_hd__ebufn_2 has no cell_leakage_power attribute, expected one"

[[edit]]
name = "cell_leakage_power_a_word"
attribute = "cell_leakage_power"
text = '"many"'
status = 1
says = 'cell sky130_fd_sc_hd__ebufn_2 has cell_leakage_power "many" in quotes, not a finite number'
