# Edits that tests/test_verify.py makes to a copy of the library that lase leak writes for ebufn_2 at
# tt_025C_1v80. Each edit sets one attribute of the cell, or of one of its pins:
#   factor  the written value is multiplied by it
#   text    the value is replaced by this text
#   remove  the attribute is taken out
# lase verify must exit with `status` and, on status 1, print `says`.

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
