# Command lines that tests/test_arguments.py runs on a build folder with a store, fragments and
# libraries. Each must print `message` as its one line on stderr (or a line that starts with
# `starts`), exit with `status`, and leave the build folder as it was. Status 2 is an argument
# error, found from the command line alone. Status 1 is an error that needs a file, the kit or the
# store to find.

[[refused]]
name = "temperature_far_below_absolute_zero"
args = ["leak", "--temp=-300,25", "clkinv_8"]
status = 2
message = "lase leak: --temp -300 is below absolute zero, -273.15 C"

[[refused]]
name = "temperature_just_below_absolute_zero"
args = ["leak", "--temp", "-273.16,25", "clkinv_8"]
status = 2
message = "lase leak: --temp -273.16 is below absolute zero, -273.15 C"

[[refused]]
name = "temperature_with_an_underscore"
args = ["leak", "--temp", "1_8", "clkinv_8"]
status = 2
message = "lase leak: --temp takes plain decimal numbers, not '1_8'"

[[refused]]
name = "temperature_not_a_number"
args = ["leak", "--temp", "25,nan", "clkinv_8"]
status = 2
message = "lase leak: --temp takes plain decimal numbers, not 'nan'"

[[refused]]
name = "temperature_with_a_fraction"
args = ["leak", "--temp", "25,110.5", "clkinv_8"]
status = 2
message = "lase leak: --temp takes whole degrees, which name the corners, not 110.5"

[[refused]]
name = "temperature_twice"
args = ["leak", "--temp", "25,110,25.0", "clkinv_8"]
status = 2
message = "lase leak: --temp needs distinct temperatures, got '25,110,25.0'"

[[refused]]
name = "negative_supply"
args = ["leak", "--vdd", "-1", "clkinv_8"]
status = 2
message = "lase leak: --vdd must be positive, got -1"

[[refused]]
name = "zero_supply"
args = ["leak", "--vdd", "0", "clkinv_8"]
status = 2
message = "lase leak: --vdd must be positive, got 0"

[[refused]]
name = "supply_with_an_underscore"
args = ["leak", "--vdd", "1_8", "clkinv_8"]
status = 2
message = "lase leak: --vdd takes plain decimal numbers, not '1_8'"

[[refused]]
name = "supply_with_three_decimals"
args = ["leak", "--vdd", "1.805", "clkinv_8"]
status = 2
message = "lase leak: --vdd takes at most two decimals, which name the corners, not 1.805"

[[refused]]
name = "unknown_option"
args = ["leak", "--bogus", "clkinv_8"]
status = 2
message = "lase leak: unrecognized arguments: --bogus"

[[refused]]
name = "option_without_its_value"
args = ["leak", "clkinv_8", "--temp"]
status = 2
message = "lase leak: argument --temp: expected one argument"

[[refused]]
name = "unknown_command"
args = ["leek", "clkinv_8"]
status = 2
starts = "lase: argument COMMAND: invalid choice: 'leek' (choose from 'extract', "

[[refused]]
name = "no_command"
args = []
status = 2
message = "lase: the following arguments are required: COMMAND"

[[refused]]
name = "global_option_without_its_value"
args = ["--kit"]
status = 2
message = "lase: argument --kit: expected one argument"

[[refused]]
name = "extract_without_a_cell"
args = ["extract"]
status = 2
message = "lase extract: the following arguments are required: CELL"

[[refused]]
name = "write_without_an_output"
args = ["write", "in.lib"]
status = 2
message = "lase write: the following arguments are required: -o/--output"

[[refused]]
name = "merge_by_corner_with_an_output"
args = ["merge", "--corner", "tt_025C_1v80", "-o", "out.lib"]
status = 2
message = "lase merge: --corner takes neither fragment files nor -o"

[[refused]]
name = "merge_without_a_fragment"
args = ["merge", "-o", "out.lib"]
status = 2
message = "lase merge: no fragment given; name fragment files or --corner"

[[refused]]
name = "merge_without_an_output"
args = ["merge", "in.lib"]
status = 2
message = "lase merge: no output given; name it with -o"

# These stay errors of status 1: the kit, its header or the extracted netlists decide them.
[[refused]]
name = "unknown_kit"
args = ["--kit", "nokit", "leak", "clkinv_8"]
status = 1
message = "lase leak: unknown kit 'nokit'; known kits: sky130_fd_sc_hd"

[[refused]]
name = "temperatures_without_the_nominal_one"
args = ["leak", "--temp", "0,110", "clkinv_8"]
status = 1
message = "lase leak: functions are derived at the nominal temperature 25 C; include it in --temp"

[[refused]]
name = "cell_not_extracted"
args = ["leak", "--temp=-273,25", "clkinv_8"]
status = 1
message = "lase leak: no extracted netlist BUILD/extracted/sky130_fd_sc_hd__clkinv_8.spice; run lase extract clkinv_8 first"
