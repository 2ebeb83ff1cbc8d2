# Command lines that tests/test_output_paths.py runs from a scratch folder holding the build folder
# `build`, with a store, a fragment, a library and a mapping table. Before the run it makes each file
# of `files` with its text, each symbolic link of `links` and each hard link of `hard_links`, every
# one named by its path and pointing at its target. Each run must print `message` as its one line,
# exit with status 1, and leave every file of the scratch folder as it was.

[[refused]]
name = "leak_reports_in_the_store"
args = ["leak", "--reports", "build/results", "clkinv_8"]
message = "lase leak: report folder build/results lies in the results store build/results; name a path outside it"

[[refused]]
name = "leak_reports_a_file"
args = ["leak", "--reports", "reports", "clkinv_8"]
files = { "reports" = "" }
message = "lase leak: report folder reports is a file, not a folder"

[[refused]]
name = "scale_reports_in_the_store"
args = ["scale", "--temp", "85", "--vdd", "1.65", "--reports", "build/results/reports", "clkinv_8"]
message = "lase scale: report folder build/results/reports lies in the results store build/results; name a path outside it"

[[refused]]
name = "scale_reports_under_a_file"
args = ["scale", "--temp", "85", "--vdd", "1.65", "--reports", "notes.txt/reports", "clkinv_8"]
files = { "notes.txt" = "notes\n" }
message = "lase scale: cannot make report folder notes.txt/reports, because notes.txt is a file"

[[refused]]
name = "fit_reports_in_the_store"
args = ["fit", "--reports", "build/results", "nfet_01v8"]
message = "lase fit: report folder build/results lies in the results store build/results; name a path outside it"

[[refused]]
name = "minstate_report_on_the_store"
args = ["minstate", "nand2_1", "--report", "build/results/leakage.csv"]
message = "lase minstate: report build/results/leakage.csv lies in the results store build/results; name a path outside it"

[[refused]]
name = "minstate_report_spelled_another_way"
args = ["minstate", "nand2_1", "--report", "./build/lib/../results/leakage.csv"]
message = "lase minstate: report build/lib/../results/leakage.csv lies in the results store build/results; name a path outside it"

[[refused]]
name = "minstate_report_through_a_link"
args = ["minstate", "nand2_1", "--report", "alias.md"]
links = { "alias.md" = "build/results/leakage.csv" }
message = "lase minstate: report alias.md lies in the results store build/results; name a path outside it"

[[refused]]
name = "minstate_report_through_a_hard_link"
args = ["minstate", "nand2_1", "--report", "copy.md"]
hard_links = { "copy.md" = "build/results/leakage.csv" }
message = "lase minstate: report copy.md is a file of the results store build/results; name another output"

[[refused]]
name = "minstate_report_in_a_linked_store"
args = ["minstate", "nand2_1", "--report", "store/report.md"]
links = { "store" = "build/results" }
message = "lase minstate: report store/report.md lies in the results store build/results; name a path outside it"

[[refused]]
name = "predict_report_on_the_fits"
args = ["predict", "nor4_1", "--report", "build/results/fits.csv"]
message = "lase predict: report build/results/fits.csv lies in the results store build/results; name a path outside it"

[[refused]]
name = "kitgap_report_in_the_store"
args = ["kitgap", "--report", "build/results/kit_gap.md"]
message = "lase kitgap: report build/results/kit_gap.md lies in the results store build/results; name a path outside it"

[[refused]]
name = "kitgap_report_that_is_its_plot"
args = ["kitgap", "--report", "gap.png"]
files = { "gap.png" = "an earlier plot\n" }
message = "lase kitgap: report gap.png and its plot gap.png are one file; name another output"

[[refused]]
name = "merge_output_on_the_store"
args = ["merge", "build/fragments/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.lib", "-o", "build/results/leakage.csv"]
message = "lase merge: Liberty build/results/leakage.csv lies in the results store build/results; name a path outside it"

[[refused]]
name = "merge_output_through_a_link"
args = ["merge", "build/fragments/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.lib", "-o", "merged.lib"]
links = { "merged.lib" = "build/results/fits.csv" }
message = "lase merge: Liberty merged.lib lies in the results store build/results; name a path outside it"

[[refused]]
name = "merge_output_a_hard_link_of_its_fragment"
args = ["merge", "build/fragments/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.lib", "-o", "merged.lib"]
hard_links = { "merged.lib" = "build/fragments/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.lib" }
message = "lase merge: output merged.lib is the input fragment build/fragments/tt_025C_1v80/sky130_fd_sc_hd__ebufn_2.lib; name another output"

[[refused]]
name = "write_output_on_the_store"
args = ["write", "build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib", "-o", "build/results/fits.csv"]
message = "lase write: Liberty build/results/fits.csv lies in the results store build/results; name a path outside it"

[[refused]]
name = "write_output_a_hard_link_of_its_input"
args = ["write", "build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib", "-o", "copy.lib"]
hard_links = { "copy.lib" = "build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib" }
message = "lase write: output copy.lib is the file being read build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib; name another output"

[[refused]]
name = "subset_output_on_the_store"
args = ["subset", "build/lib/tt_025C_1v80/sky130_fd_sc_hd__tt_025C_1v80.lib", "ebufn_2", "-o", "build/results/leakage.csv"]
message = "lase subset: Liberty build/results/leakage.csv lies in the results store build/results; name a path outside it"

[[refused]]
name = "verify_folder_a_file"
args = ["verify"]
files = { "build/verify" = "" }
message = "lase verify: output folder build/verify is a file, not a folder"

[[refused]]
name = "verify_table_a_folder"
args = ["verify"]
files = { "build/verify/states.csv/earlier.txt" = "" }
message = "lase verify: cannot write table build/verify/states.csv, which is a folder"

[[refused]]
name = "map_pending_list_that_is_its_table"
args = ["map", "--pending", "build/map/mapping.csv"]
files = { "build/map/mapping.csv" = "library,file,design,instances,cells,reason\n" }
message = "lase map: output build/map/mapping.csv is the pending list build/map/mapping.csv; name another output"

[[refused]]
name = "map_folder_a_file"
args = ["map"]
files = { "build/map" = "" }
message = "lase map: output folder build/map is a file, not a folder"

[[refused]]
name = "extract_folder_a_file"
args = ["extract", "nor4_1"]
files = { "build/extracted" = "" }
message = "lase extract: netlist folder build/extracted is a file, not a folder"

[[refused]]
name = "lvs_folder_a_file"
args = ["lvs"]
files = { "build/lvs" = "" }
message = "lase lvs: run folder build/lvs is a file, not a folder"
