# Stack prediction

Written by `lase predict nor4_1 a2111oi_2 mux2i_1 clkinv_8 ebufn_2 dlxtp_1` from build/results/leakage.csv and build/results/fits.csv.

Every stored state in which two off devices of one series stack carry current between a high and a low node is predicted by eq. 21 of the domino paper, I = W_u^alpha W_l^(1-alpha) 10^(-lambda_d VDD (1-alpha)/S) J, with alpha = lambda_d/(1+2 lambda_d) and S, lambda_d and J, the off current per micrometre at Vgs = 0 and |Vds| = VDD, from the `lase fit` of the stack's model at the state's temperature. W_l is the device at the stack's source end. Parallel off devices between the same two nodes count as one device of their summed width, as eq. 22 does with W_u = N W_LN. Every other off device between a high and a low node adds its own W J, as eq. 26 adds the single devices. K is the stack current over the single-device current of the lower device, the factor of eqs. 22 and 23.

The prediction is compared with the channel current, taken from the rail at the stack's source end: VPWR for a PMOS stack, VGND for an NMOS stack. It sums every off path that reaches that rail, so a state with a path that the equations do not cover is listed with the reason instead of an error. The comparison is not gated. The last column gives the n-well current of the state, VPB's. It returns through VGND wherever an off PMOS has its drain at a low node, so an NMOS stack whose cell has such a node elsewhere is compared with a VGND current that holds it too.

## Summary

| cell | T (C) | states | modelled | median error | lowest error | highest error |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__a2111oi_2 | 25 | 13 | 13 | +66.1% | +1.7% | +125.3% |
| sky130_fd_sc_hd__a2111oi_2 | 110 | 13 | 13 | +80.5% | +0.5% | +160.0% |
| sky130_fd_sc_hd__dlxtp_1 | 25 | 4 | 3 | +42.5% | -93.9% | +43.8% |
| sky130_fd_sc_hd__dlxtp_1 | 110 | 4 | 3 | -8.5% | -19.2% | -3.2% |
| sky130_fd_sc_hd__mux2i_1 | 25 | 4 | 4 | +1.2% | -91.9% | +4.9% |
| sky130_fd_sc_hd__mux2i_1 | 110 | 4 | 4 | -3.9% | -15.9% | +2.2% |
| sky130_fd_sc_hd__nor4_1 | 25 | 6 | 6 | +55.9% | +45.5% | +66.4% |
| sky130_fd_sc_hd__nor4_1 | 110 | 6 | 6 | +55.3% | +40.5% | +68.7% |

The domino paper's Table 1 reports the error of its CLIL subthreshold model, which rests on eqs. 21 to 23, against HSPICE with BSIM4 at 45 nm and 65 nm for N = 6 to 32:

| node | T (C) | smallest error | largest error |
| --- | ---: | ---: | ---: |
| 45 nm | 25 | 0.03% | 0.26% |
| 65 nm | 25 | 0.03% | 0.16% |
| 45 nm | 110 | 0.20% | 0.32% |
| 65 nm | 110 | 0.03% | 0.12% |

## States

| cell | T (C) | state | rail | stacks (upper over lower) | model | K | predicted (A) | measured (A) | error | n-well (A) |
| --- | ---: | --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| sky130_fd_sc_hd__nor4_1 | 25 | `!A&!B&C&D` | VPWR | X6 (1 um) over X1 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 6.64e-16 | 4.562e-16 | +45.5% | 1.5e-12 |
| sky130_fd_sc_hd__nor4_1 | 25 | `!A&B&!C&D` | VPWR | X6 (1 um) over X5 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 6.64e-16 | 4.311e-16 | +54.0% | 1.5e-12 |
| sky130_fd_sc_hd__nor4_1 | 25 | `!A&B&C&!D` | VPWR | X1 (1 um) over X5 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 6.64e-16 | 4.224e-16 | +57.2% | 6.722e-14 |
| sky130_fd_sc_hd__nor4_1 | 25 | `A&!B&!C&D` | VPWR | X6 (1 um) over X2 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 6.64e-16 | 4.163e-16 | +59.5% | 1.5e-12 |
| sky130_fd_sc_hd__nor4_1 | 25 | `A&!B&C&!D` | VPWR | X1 (1 um) over X2 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 6.64e-16 | 3.99e-16 | +66.4% | 6.734e-14 |
| sky130_fd_sc_hd__nor4_1 | 25 | `A&B&!C&!D` | VPWR | X5 (1 um) over X2 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 6.64e-16 | 4.293e-16 | +54.6% | 5.305e-14 |
| sky130_fd_sc_hd__nor4_1 | 110 | `!A&!B&C&D` | VPWR | X6 (1 um) over X1 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.241e-12 | 1.595e-12 | +40.5% | 6.292e-12 |
| sky130_fd_sc_hd__nor4_1 | 110 | `!A&B&!C&D` | VPWR | X6 (1 um) over X5 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.241e-12 | 1.433e-12 | +56.4% | 7.398e-12 |
| sky130_fd_sc_hd__nor4_1 | 110 | `!A&B&C&!D` | VPWR | X1 (1 um) over X5 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.241e-12 | 1.453e-12 | +54.2% | 6.574e-12 |
| sky130_fd_sc_hd__nor4_1 | 110 | `A&!B&!C&D` | VPWR | X6 (1 um) over X2 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.241e-12 | 1.335e-12 | +67.9% | 8.046e-12 |
| sky130_fd_sc_hd__nor4_1 | 110 | `A&!B&C&!D` | VPWR | X1 (1 um) over X2 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.241e-12 | 1.328e-12 | +68.7% | 7.248e-12 |
| sky130_fd_sc_hd__nor4_1 | 110 | `A&B&!C&!D` | VPWR | X5 (1 um) over X2 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.241e-12 | 1.498e-12 | +49.6% | 8.141e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&!A2&!B1&!C1&!D1` | VGND | X8 (0.65 um) over X3 (0.65 um); X19 (0.65 um) over X9 (0.65 um) | sky130_fd_pr__nfet_01v8 | 0.116 | 7.08e-13 | 6.961e-13 | +1.7% | -2.637e-16 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&!A2&!B1&C1&D1` | VPWR | X1 (1 um) over X7 (1 um); X12 (1 um) over X17 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 9.038e-16 | +46.9% | 2.999e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&!A2&B1&!C1&D1` | VPWR | X1+X12 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 8.014e-16 | +65.7% | 3e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&!A2&B1&C1&!D1` | VPWR | X7+X17 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 7.555e-16 | +75.8% | 1.338e-13 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&A2&!B1&C1&D1` | VPWR | X1 (1 um) over X7 (1 um); X12 (1 um) over X17 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 9.142e-16 | +45.3% | 2.999e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&A2&B1&!C1&D1` | VPWR | X1+X12 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 8.049e-16 | +65.0% | 3e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `!A1&A2&B1&C1&!D1` | VPWR | X7+X17 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 7.598e-16 | +74.8% | 1.337e-13 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `A1&!A2&!B1&C1&D1` | VPWR | X1 (1 um) over X7 (1 um); X12 (1 um) over X17 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 9.107e-16 | +45.8% | 2.999e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `A1&!A2&B1&!C1&D1` | VPWR | X1+X12 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 7.997e-16 | +66.1% | 3e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `A1&!A2&B1&C1&!D1` | VPWR | X7+X17 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.328e-15 | 7.529e-16 | +76.4% | 1.337e-13 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `A1&A2&!B1&!C1&D1` | VPWR | X1+X12 (2 um) over X2+X13+X16+X18 (4 um) | sky130_fd_pr__pfet_01v8_hvt | 0.139 | 2.591e-15 | 1.299e-15 | +99.4% | 3.001e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `A1&A2&!B1&C1&!D1` | VPWR | X7+X17 (2 um) over X2+X13+X16+X18 (4 um) | sky130_fd_pr__pfet_01v8_hvt | 0.139 | 2.591e-15 | 1.15e-15 | +125.3% | 1.342e-13 |
| sky130_fd_sc_hd__a2111oi_2 | 25 | `A1&A2&B1&!C1&!D1` | VPWR | X0+X5 (2 um) over X2+X13+X16+X18 (4 um) | sky130_fd_pr__pfet_01v8_hvt | 0.139 | 2.591e-15 | 1.316e-15 | +96.9% | 1.061e-13 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&!A2&!B1&!C1&!D1` | VGND | X8 (0.65 um) over X3 (0.65 um); X19 (0.65 um) over X9 (0.65 um) | sky130_fd_pr__nfet_01v8 | 0.168 | 8.219e-11 | 8.182e-11 | +0.5% | -2.914e-16 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&!A2&!B1&C1&D1` | VPWR | X1 (1 um) over X7 (1 um); X12 (1 um) over X17 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 3.171e-12 | +41.3% | 6.447e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&!A2&B1&!C1&D1` | VPWR | X1+X12 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 2.484e-12 | +80.5% | 1.105e-11 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&!A2&B1&C1&!D1` | VPWR | X7+X17 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 2.44e-12 | +83.7% | 9.58e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&A2&!B1&C1&D1` | VPWR | X1 (1 um) over X7 (1 um); X12 (1 um) over X17 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 3.171e-12 | +41.3% | 6.447e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&A2&B1&!C1&D1` | VPWR | X1+X12 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 2.484e-12 | +80.5% | 1.105e-11 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `!A1&A2&B1&C1&!D1` | VPWR | X7+X17 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 2.44e-12 | +83.7% | 9.58e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `A1&!A2&!B1&C1&D1` | VPWR | X1 (1 um) over X7 (1 um); X12 (1 um) over X17 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 3.171e-12 | +41.3% | 6.447e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `A1&!A2&B1&!C1&D1` | VPWR | X1+X12 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 2.484e-12 | +80.5% | 1.105e-11 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `A1&!A2&B1&C1&!D1` | VPWR | X7+X17 (2 um) over X0+X5 (2 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 4.482e-12 | 2.44e-12 | +83.7% | 9.58e-12 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `A1&A2&!B1&!C1&D1` | VPWR | X1+X12 (2 um) over X2+X13+X16+X18 (4 um) | sky130_fd_pr__pfet_01v8_hvt | 0.191 | 8.731e-12 | 3.645e-12 | +139.5% | 1.355e-11 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `A1&A2&!B1&C1&!D1` | VPWR | X7+X17 (2 um) over X2+X13+X16+X18 (4 um) | sky130_fd_pr__pfet_01v8_hvt | 0.191 | 8.731e-12 | 3.358e-12 | +160.0% | 1.194e-11 |
| sky130_fd_sc_hd__a2111oi_2 | 110 | `A1&A2&B1&!C1&!D1` | VPWR | X0+X5 (2 um) over X2+X13+X16+X18 (4 um) | sky130_fd_pr__pfet_01v8_hvt | 0.191 | 8.731e-12 | 4.063e-12 | +114.9% | 1.872e-11 |
| sky130_fd_sc_hd__mux2i_1 | 25 | `!A0&!A1&!S` | VGND | X3 (0.65 um) over X8 (0.65 um) | sky130_fd_pr__nfet_01v8 | 0.116 | 2.404e-13 | 2.349e-13 | +2.3% | -8.327e-17 |
| sky130_fd_sc_hd__mux2i_1 | 25 | `!A0&!A1&S` | VGND | X9 (0.65 um) over X7 (0.65 um) | sky130_fd_pr__nfet_01v8 | 0.116 | 1.314e-13 | 1.626e-12 | -91.9% | 1.5e-12 |
| sky130_fd_sc_hd__mux2i_1 | 25 | `A0&A1&!S` | VPWR | X2 (1 um) over X5 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 1.189e-13 | 1.188e-13 | +0.1% | 2.999e-12 |
| sky130_fd_sc_hd__mux2i_1 | 25 | `A0&A1&S` | VPWR | X4 (1 um) over X0 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 9.993e-15 | 9.526e-15 | +4.9% | 4.499e-12 |
| sky130_fd_sc_hd__mux2i_1 | 110 | `!A0&!A1&!S` | VGND | X3 (0.65 um) over X8 (0.65 um) | sky130_fd_pr__nfet_01v8 | 0.168 | 2.812e-11 | 2.753e-11 | +2.2% | 1.596e-16 |
| sky130_fd_sc_hd__mux2i_1 | 110 | `!A0&!A1&S` | VGND | X9 (0.65 um) over X7 (0.65 um) | sky130_fd_pr__nfet_01v8 | 0.168 | 2.66e-11 | 3.163e-11 | -15.9% | 5.501e-12 |
| sky130_fd_sc_hd__mux2i_1 | 110 | `A0&A1&!S` | VPWR | X2 (1 um) over X5 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.666e-11 | 2.941e-11 | -9.3% | 5.924e-12 |
| sky130_fd_sc_hd__mux2i_1 | 110 | `A0&A1&S` | VPWR | X4 (1 um) over X0 (1 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 2.514e-11 | 2.477e-11 | +1.5% | 1.394e-11 |
| sky130_fd_sc_hd__dlxtp_1 | 25 | `!D&!GATE&!Q` | VPWR | X16 (0.42 um) over X15 (0.64 um) | sky130_fd_pr__pfet_01v8_hvt | 0.14 | 2.705e-13 | 1.881e-13 | +43.8% | 5.258e-12 |
| sky130_fd_sc_hd__dlxtp_1 | 25 | `!D&GATE&!Q` | VPWR | X14 (0.42 um) over X8 (0.42 um) | sky130_fd_pr__pfet_01v8_hvt | 0.142 | 2.713e-13 | 1.904e-13 | +42.5% | 5.233e-12 |
| sky130_fd_sc_hd__dlxtp_1 | 25 | `D&!GATE&Q` | VGND | X1 (0.36 um) over X4 (0.42 um) | sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8 |  |  | 4.55e-12 | a stack of two models, sky130_fd_pr__nfet_01v8 and sky130_fd_pr__special_nfet_01v8 | 4.357e-12 |
| sky130_fd_sc_hd__dlxtp_1 | 25 | `D&GATE&Q` | VGND | X6 (0.36 um) over X2 (0.36 um) | sky130_fd_pr__special_nfet_01v8 | 0.109 | 2.755e-13 | 4.543e-12 | -93.9% | 4.357e-12 |
| sky130_fd_sc_hd__dlxtp_1 | 110 | `!D&!GATE&!Q` | VPWR | X16 (0.42 um) over X15 (0.64 um) | sky130_fd_pr__pfet_01v8_hvt | 0.193 | 5.474e-11 | 5.656e-11 | -3.2% | 1.616e-11 |
| sky130_fd_sc_hd__dlxtp_1 | 110 | `!D&GATE&!Q` | VPWR | X14 (0.42 um) over X8 (0.42 um) | sky130_fd_pr__pfet_01v8_hvt | 0.196 | 5.679e-11 | 6.209e-11 | -8.5% | 1.657e-11 |
| sky130_fd_sc_hd__dlxtp_1 | 110 | `D&!GATE&Q` | VGND | X1 (0.36 um) over X4 (0.42 um) | sky130_fd_pr__nfet_01v8, sky130_fd_pr__special_nfet_01v8 |  |  | 7.149e-11 | a stack of two models, sky130_fd_pr__nfet_01v8 and sky130_fd_pr__special_nfet_01v8 | 1.407e-11 |
| sky130_fd_sc_hd__dlxtp_1 | 110 | `D&GATE&Q` | VGND | X6 (0.36 um) over X2 (0.36 um) | sky130_fd_pr__special_nfet_01v8 | 0.162 | 5.689e-11 | 7.041e-11 | -19.2% | 1.407e-11 |
