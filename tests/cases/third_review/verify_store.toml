# Rows of build/results/capacitance.csv that tests/test_verify.py changes in a copy of the build after
# lase leak, each to `capacitance` in farads with its charge set to match, so that every check of the
# store passes. lase leak --from-store then writes them into Liberty, and lase verify must exit with
# status 1 and print `says`. `sides` and `edges` name the rows changed.

[[store]]
name = "thousand_farads"
cell = "ebufn_2"
corner = "tt_025C_1v80"
pin = "A"
sides = ["TE_B"]
edges = ["rise"]
capacitance = 1000.0
says = "ebufn_2 at tt_025C_1v80, pin A rise edge: rise_capacitance Liberty 500 F, simulated 2.004"

[[store]]
name = "two_picofarads_for_two_femtofarads"
cell = "ebufn_2"
corner = "tt_025C_1v80"
pin = "A"
sides = ["TE_B", "!TE_B"]
edges = ["rise", "fall"]
capacitance = 2e-12
says = "ebufn_2 at tt_025C_1v80, pin A rise edge: rise_capacitance Liberty 2e-12 F, simulated 2.004"
