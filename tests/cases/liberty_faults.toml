# Each merge fault is a find and replace in a fragment that the test writes in a temporary folder,
# because a fragment carries the shipped header and no part of a shipped library is committed.

[[merge]]
name = "value_negative"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : -5.0;"
group = 'leakage_power[3] when "A&B"'
shows = "-5.0"

[[merge]]
name = "value_just_below_zero"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : -1e-30;"
group = 'leakage_power[3] when "A&B"'
shows = "-1e-30"

[[merge]]
name = "value_nan"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : nan;"
group = 'leakage_power[3] when "A&B"'
shows = "nan"

[[merge]]
name = "value_word"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : abc;"
group = 'leakage_power[3] when "A&B"'
shows = "abc"

[[merge]]
name = "value_quoted"
cell = "nor2"
find = "value : 0.000762;"
replace = 'value : "1.0";'
group = 'leakage_power[3] when "A&B"'
shows = '"1.0"'

[[merge]]
name = "value_overflow"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : 1e400;"
group = 'leakage_power[3] when "A&B"'
shows = "inf"

[[merge]]
name = "value_with_unit"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : 1nW;"
group = 'leakage_power[3] when "A&B"'
shows = "1.0nW"

[[merge]]
name = "value_missing"
cell = "nor2"
find = "value : 0.000762;"
replace = ""
group = "leakage_power[3]"
shows = "no value"

[[merge]]
name = "when_missing_pin"
cell = "nor2"
find = 'when : "A&B";'
replace = 'when : "A&C";'
group = "leakage_power[3]"
shows = "names C"

[[merge]]
name = "when_unparsed"
cell = "nor2"
find = 'when : "A&B";'
replace = 'when : "A&&B";'
group = "leakage_power[3]"
shows = "cannot parse"

[[merge]]
name = "when_twice"
cell = "nor2"
find = 'when : "A&B";'
replace = 'when : "!A&!B";'
group = "leakage_power[0]"
shows = "twice"

[[merge]]
name = "function_missing_pin"
cell = "nor2"
find = 'function : "!(A|B)";'
replace = 'function : "!(A|C)";'
group = "pin Y"
shows = "names C"

[[merge]]
name = "function_unquoted_missing_pin"
cell = "nor2"
find = 'function : "!(A|B)";'
replace = "function : C;"
group = "pin Y"
shows = "names C"

[[merge]]
name = "three_state_missing_pin"
cell = "ebufn"
find = 'three_state : "TE_B";'
replace = 'three_state : "TE";'
group = "pin Z"
shows = "names TE"

[[merge]]
name = "cell_leakage_power_negative"
cell = "nor2"
find = "cell_leakage_power : 0.00291275;"
replace = "cell_leakage_power : -1.0;"
group = "cell_leakage_power"
shows = "-1.0"

[[merge]]
name = "cell_leakage_power_nan"
cell = "ebufn"
find = "cell_leakage_power : 0.00285875;"
replace = "cell_leakage_power : nan;"
group = "cell_leakage_power"
shows = "nan"

[[merge]]
name = "area_zero"
cell = "nor2"
find = "area : 4.5;"
replace = "area : 0.0;"
group = "area"
shows = "not positive"

[[merge]]
name = "area_word"
cell = "ebufn"
find = "area : 10.0;"
replace = "area : large;"
group = "area"
shows = "large"

[[merge_accepted]]
name = "value_zero"
cell = "nor2"
find = "value : 0.000762;"
replace = "value : 0.0;"

# faults of the fragment writer
# A leakage here is in watts, so -1e-39 W is the value of -1e-30 nW just below zero.

[[fragment]]
name = "leakage_negative"
state = 3
leakage = -5e-9
group = 'leakage_power[3] when "A&B"'
shows = "-5e-09"

[[fragment]]
name = "leakage_just_below_zero"
state = 3
leakage = -1e-39
group = 'leakage_power[3] when "A&B"'
shows = "-1e-39"

[[fragment]]
name = "leakage_nan"
state = 3
leakage = nan
group = 'leakage_power[3] when "A&B"'
shows = "nan"

[[fragment]]
name = "leakage_word"
state = 3
leakage = "abc"
group = 'leakage_power[3] when "A&B"'
shows = "abc"

[[fragment]]
name = "when_missing_pin"
state = 3
when = "A&C"
group = "leakage_power[3]"
shows = "names C"

[[fragment]]
name = "function_missing_pin"
pin = "Y"
function = "!(A|C)"
group = "pin Y"
shows = "names C"

[[fragment_accepted]]
name = "leakage_zero"
state = 3
leakage = 0.0
