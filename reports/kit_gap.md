# Kit gap

Written by `lase kitgap nor4_1 a2111oi_2 mux2i_1 clkinv_8 ebufn_2 dlxtp_1` from build/results/leakage.csv and build/results/fits.csv, against the shipped sky130_fd_sc_hd__tt_025C_1v80.lib.

Each state of a cell at tt 25 C is split into the parts that lase measures. The channel part is the current of the rail at the source end of the off devices that carry it, times VDD: VPWR for PMOS, VGND for NMOS, as `lase predict` reads it. A state serves a device class when every off device on a path between a high and a low node is of that one model, found by switch-level evaluation of the extracted netlist. It serves the n-well class when the n-well part, VPB's current times VDD, is at least 90% of its total. The factor is the shipped value over our part, so a factor above 1 means that the shipped table holds more than the loaded models give for that part. The last column sets the shipped value over the current that the fits of `lase fit` predict for the same paths (eq. 17 for single devices, eq. 21 for stacks of two), where every path is modelled.

## By part

| part | cells | cell medians, shipped over ours | every state, shipped over ours | planning runs (design review P10) |
| --- | ---: | --- | --- | --- |
| n-well current | 6 | 0.282 to 1.25 | 0.0141 to 18.1 | none held (nor4_1 with all inputs high 0.038 pW against 2.7 pW) |
| off nfet_01v8 channel | 4 | 1.21 to 9.96 | 1.18 to 9.96 | 0.9 to 7.5 |
| off pfet_01v8_hvt channel | 4 | 95.8 to 554 | 92.4 to 592 | 96 to 1270 |

A shipped value below the n-well part of the same state, a factor under 1, cannot hold that part. The smallest such factor of each cell that has one is a2111oi_2 0.0159, clkinv_8 0.292, dlxtp_1 0.716, ebufn_2 0.75, mux2i_1 0.447, nor4_1 0.0141.

## By cell

| cell | part | states | share of our total | shipped over ours, median | smallest | largest | shipped over the fits, median |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111oi_2 | n-well current | 29 | 99.7% | 0.282 | 0.0159 | 13.1 | no fit of this part |
| sky130_fd_sc_hd__a2111oi_2 | off nfet_01v8 channel | 3 | 99.5% | 2.62 | 2.53 | 2.62 | 2.52 |
| sky130_fd_sc_hd__a2111oi_2 | off pfet_01v8_hvt channel | 29 | 0.3% | 163 | 92.4 | 385 | 90.5 |
| sky130_fd_sc_hd__clkinv_8 | n-well current | 1 | 99.7% | 0.292 | 0.292 | 0.292 | no fit of this part |
| sky130_fd_sc_hd__clkinv_8 | off nfet_01v8 channel | 1 | 99.4% | 9.96 | 9.96 | 9.96 | 4.1 |
| sky130_fd_sc_hd__clkinv_8 | off pfet_01v8_hvt channel | 1 | 0.3% | 95.8 | 95.8 | 95.8 | 93.8 |
| sky130_fd_sc_hd__dlxtp_1 | n-well current | 6 | 96.2% | 0.921 | 0.716 | 1.44 | no fit of this part |
| sky130_fd_sc_hd__ebufn_2 | n-well current | 3 | 97.7% | 0.768 | 0.75 | 0.894 | no fit of this part |
| sky130_fd_sc_hd__mux2i_1 | n-well current | 5 | 96.2% | 1.25 | 0.447 | 3.48 | no fit of this part |
| sky130_fd_sc_hd__mux2i_1 | off nfet_01v8 channel | 2 | 99.1% | 1.21 | 1.18 | 1.23 | 1.14 |
| sky130_fd_sc_hd__mux2i_1 | off pfet_01v8_hvt channel | 2 | 0.3% | 554 | 517 | 592 | 511 |
| sky130_fd_sc_hd__nor4_1 | n-well current | 15 | 99.7% | 0.514 | 0.0141 | 18.1 | no fit of this part |
| sky130_fd_sc_hd__nor4_1 | off nfet_01v8 channel | 1 | 99.7% | 1.89 | 1.89 | 1.89 | 1.88 |
| sky130_fd_sc_hd__nor4_1 | off pfet_01v8_hvt channel | 15 | 0.3% | 191 | 100 | 311 | 109 |

![Shipped over ours per state and part](kit_gap.png)
