# Kit leakage comparison

Written by lase leak from build/results/leakage.csv at tt_025C_1v80, extracted netlists, against the shipped sky130_fd_sc_hd__tt_025C_1v80.lib.

Each lase state is matched to the shipped `leakage_power` group whose `when` holds for it. The error of a state is its power less the shipped value, relative to the shipped value. A cell passes when the median of its absolute errors is at most 30%. The part that dominates a state is the largest of the channel, n-well, p-well, gate and output parts of our power, and the column of dominating parts counts the states each part dominates.

| cell | states | median error | worst state | worst error | dominating parts | result |
| --- | ---: | ---: | --- | ---: | --- | --- |
| sky130_fd_sc_hd__a2111oi_2 | 32 | 174.0% | `A1&A2&B1&C1&D1` | +6173.8% | channel 3, n-well 29 | fail |
| sky130_fd_sc_hd__clkinv_8 | 2 | 166.7% | `A` | +243.6% | channel 1, n-well 1 | fail |
| sky130_fd_sc_hd__dlxtp_1 | 6 | 29.4% | `D&!GATE&!Q` | +43.0% | n-well 6 | pass |
| sky130_fd_sc_hd__ebufn_2 | 4 | 22.8% | `!A&!TE_B` | +36.4% | n-well 4 | pass |
| sky130_fd_sc_hd__mux2i_1 | 8 | 35.9% | `A0&A1&!S` | +132.6% | channel 2, n-well 6 | fail |
| sky130_fd_sc_hd__nor4_1 | 16 | 94.5% | `A&B&C&D` | +6976.0% | channel 1, n-well 15 | fail |

Cells that miss the bound are left out of every written library: sky130_fd_sc_hd__a2111oi_2, sky130_fd_sc_hd__clkinv_8, sky130_fd_sc_hd__mux2i_1, sky130_fd_sc_hd__nor4_1.

The figure places each state at log10 of our power over the shipped value, so a state right of zero leaks more in our run than in the shipped table, and colours it by the part that dominates our power. The upper panel stacks the states of every cell, and the lower panel gives each cell a row with the median of its log ratios marked, with dashed lines at the ratios 0.7 and 1.3, where the error equals the bound.

![Our power over the shipped value, per state and cell](kit_tt_025C.png)
