# Values of lase's --jobs that tests/test_jobs.py gives to lase leak on a build folder with a store,
# fragments and libraries. Each refused value must print `message` as its one line on stderr, exit
# with status 2 and leave the build folder as it was. Each taken value is the count of tools at once.

[[refused]]
name = "zero"
value = "0"
message = "lase leak: --jobs takes a positive whole number, not '0'"

[[refused]]
name = "negative"
value = "-1"
message = "lase leak: --jobs takes a positive whole number, not '-1'"

[[refused]]
name = "fraction"
value = "1.5"
message = "lase leak: --jobs takes a positive whole number, not '1.5'"

[[refused]]
name = "whole_number_written_as_a_fraction"
value = "2.0"
message = "lase leak: --jobs takes a positive whole number, not '2.0'"

[[refused]]
name = "word"
value = "all"
message = "lase leak: --jobs takes a positive whole number, not 'all'"

[[refused]]
name = "empty"
value = ""
message = "lase leak: --jobs takes a positive whole number, not ''"

[[refused]]
name = "signed"
value = "+2"
message = "lase leak: --jobs takes a positive whole number, not '+2'"

[[refused]]
name = "underscore"
value = "1_0"
message = "lase leak: --jobs takes a positive whole number, not '1_0'"

[[taken]]
name = "one"
value = "1"
count = 1

[[taken]]
name = "three"
value = "3"
count = 3
