# Lowest- and highest-leakage states

Written by `lase minstate --report reports/minstate.md nor4_1 a2111oi_2 mux2i_1 clkinv_8 ebufn_2 dlxtp_1` from build/results/leakage.csv, kit sky130_fd_sc_hd.

Each state's power is its total leakage power from all sources, in W. States within 1% of the lowest or the highest are listed beside it as ties, because the second simulation agrees to 1%. The all-inputs-high and all-inputs-low states stand for the CHIH and CLIL sleep states of the domino paper, in which the clock and the inputs are all high or all low. A latch lists each stored value that an input pattern holds.

## 25 C, 1.8 V (tt_025C_1v80)

| cell | inputs | states | lowest | lowest (W) | highest | highest (W) | highest / lowest | all high (W) | all low (W) | leaks less |
| --- | ---: | ---: | --- | ---: | --- | ---: | ---: | ---: | ---: | --- |
| nor4_1 | 4 | 16 | `A&!B&!C&!D` | 8.958e-14 | `!A&!B&!C&D` and 7 ties | 2.708e-12 | 30.227 | 2.700e-12 | 8.170e-13 | all low, by 3.305 |
| a2111oi_2 | 5 | 32 | `A1&A2&B1&!C1&!D1` | 1.934e-13 | `A1&!A2&!B1&!C1&D1` and 15 ties | 5.413e-12 | 27.992 | 5.399e-12 | 1.260e-12 | all low, by 4.283 |
| mux2i_1 | 3 | 8 | `!A0&!A1&!S` | 4.269e-13 | `A0&A1&S` | 8.115e-12 | 19.009 | 8.115e-12 | 4.269e-13 | all low, by 19.009 |
| clkinv_8 | 1 | 2 | `!A` | 4.375e-13 | `A` | 3.248e-11 | 74.244 | 3.248e-11 | 4.375e-13 | all low, by 74.244 |
| ebufn_2 | 2 | 4 | `!A&TE_B` | 2.726e-12 | `!A&!TE_B` | 5.524e-12 | 2.026 | 5.192e-12 | 5.524e-12 | all high, by 1.064 |
| dlxtp_1 | 2 | 6 | `!D&!GATE&Q` | 5.735e-12 | `D&!GATE&!Q` | 1.233e-11 | 2.150 | 8.181e-12 (stored 1) | 9.803e-12 (stored 0), 5.735e-12 (stored 1) | by stored value |

## 110 C, 1.8 V (tt_110C_1v80)

| cell | inputs | states | lowest | lowest (W) | highest | highest (W) | highest / lowest | all high (W) | all low (W) | leaks less |
| --- | ---: | ---: | --- | ---: | --- | ---: | ---: | ---: | ---: | --- |
| nor4_1 | 4 | 16 | `A&B&C&D` | 1.322e-11 | `!A&!B&!C&!D` | 1.035e-10 | 7.833 | 1.322e-11 | 1.035e-10 | all high, by 7.833 |
| a2111oi_2 | 5 | 32 | `A1&A2&B1&C1&D1` and 3 ties | 1.609e-11 | `A1&!A2&!B1&!C1&!D1` and 1 tie | 2.133e-10 | 13.254 | 1.609e-11 | 1.772e-10 | all high, by 11.010 |
| mux2i_1 | 3 | 8 | `A0&A1&!S` | 6.360e-11 | `!A0&A1&S` | 8.858e-11 | 1.393 | 6.968e-11 | 6.463e-11 | all low, by 1.078 |
| clkinv_8 | 1 | 2 | `!A` | 8.284e-11 | `A` | 3.023e-10 | 3.650 | 3.023e-10 | 8.284e-11 | all low, by 3.650 |
| ebufn_2 | 2 | 4 | `!A&TE_B` | 6.150e-11 | `A&!TE_B` | 9.138e-11 | 1.486 | 7.286e-11 | 7.579e-11 | all high, by 1.040 |
| dlxtp_1 | 2 | 6 | `!D&!GATE&!Q` | 1.309e-10 | `D&!GATE&!Q` | 1.481e-10 | 1.131 | 1.446e-10 (stored 1) | 1.309e-10 (stored 0), 1.400e-10 (stored 1) | all low, by 1.032 to 1.105 |

## Sleep states beside the domino paper

The domino paper takes 25 C and 110 C as the lower and upper sleep temperatures of a microprocessor die (section II). It finds CHIH best for low fan-in gates at high temperature, and CLIL for wide gates, those of more than four inputs, at high temperature and for most gates at room temperature (introduction). Its gates are dual-threshold domino OR gates, whose clock goes high or low with the inputs. A cell's fan-in here is its number of inputs.

- nor4_1, 4 inputs: at 25 C the all-low state leaks less, by a factor of 3.305, as the paper finds CLIL for most gates at room temperature, and at 110 C the all-high state leaks less, by a factor of 7.833, as the paper finds CHIH for low fan-in gates at high temperature.
- a2111oi_2, 5 inputs: at 25 C the all-low state leaks less, by a factor of 4.283, as the paper finds CLIL for most gates at room temperature, and at 110 C the all-high state leaks less, by a factor of 11.010, where the paper finds CLIL for wide gates at high temperature.
- mux2i_1, 3 inputs: at 25 C the all-low state leaks less, by a factor of 19.009, as the paper finds CLIL for most gates at room temperature, and at 110 C the all-low state leaks less, by a factor of 1.078, where the paper finds CHIH for low fan-in gates at high temperature.
- clkinv_8, 1 input: at 25 C the all-low state leaks less, by a factor of 74.244, as the paper finds CLIL for most gates at room temperature, and at 110 C the all-low state leaks less, by a factor of 3.650, where the paper finds CHIH for low fan-in gates at high temperature.
- ebufn_2, 2 inputs: at 25 C the all-high state leaks less, by a factor of 1.064, where the paper finds CLIL for most gates at room temperature, and at 110 C the all-high state leaks less, by a factor of 1.040, as the paper finds CHIH for low fan-in gates at high temperature.
- dlxtp_1, 2 inputs: at 25 C which state leaks less depends on the stored value (all low with stored 0 leaks 1.198 times as much as all high with stored 1, and all high with stored 1 leaks 1.427 times as much as all low with stored 1), where the paper finds CLIL for most gates at room temperature, and at 110 C the all-low state leaks less, by a factor of 1.032 to 1.105, where the paper finds CHIH for low fan-in gates at high temperature.
