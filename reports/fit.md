# Device fits

Written by `lase fit nfet_01v8 nfet_01v8_lvt pfet_01v8 --corner tt --temp 25,110 --vdd 1.8` into build/results/fits.csv, with the models of process corner tt and the netlists of 6 cells in build/results/leakage.csv. 110 C is outside the conditions of the shipped corners of sky130_fd_sc_hd, which span -40 C to 100 C and 1.28 V to 1.95 V.

Each model has one deck at its process corner, which loads the models once and, at each temperature, sweeps one device at the width and length given below. Source and body are at 0 V. |Vgs| runs from -1.8 V to 1.8 V at |Vds| = 1.8 V and at 50 mV, and |Vds| from 0 to 1.8 V at Vgs = 0, in 5 mV steps. Every fit uses the source current, because an off hvt PMOS sends most of its drain current into the n-well.

The slope of eq. 17 of the domino paper is fitted on each Vgs sweep. Points at or below 1e-15 A are dropped, the local swing comes from central differences of ln I, and the fit range is the contiguous run of points around the steepest point whose swing is within 10% of the steepest. A range needs 5 points over 50 mV. ln I is fitted by least squares, giving n = 1 / (b vT) and S = ln(10) n vT.

The DIBL exponent alpha of eqs. 3 and 4 of the sleep transistor paper is the least-squares slope of ln I on |Vds| from 10 vT to 1.8 V on the Vds sweep, and lambda_d = alpha S / ln(10). lambda_d by shift is the |Vgs| shift between the two Vgs sweeps at one current inside both fit ranges, over 1.75 V, as a check on the first. The measured off current is the source current at Vgs = 0 and |Vds| = 1.8 V, and the fitted one is the slope fit at Vgs = 0.

| model | T (C) | n | S (mV/decade) | slope range, abs(Vgs) (V) | alpha (1/V) | lambda_d | lambda_d by shift | off current, measured (A) | off current, fitted (A) | W/L (um) | geometry |
| --- | ---: | ---: | ---: | --- | ---: | ---: | ---: | ---: | ---: | --- | --- |
| sky130_fd_pr__nfet_01v8 | 25 | 1.506 | 89.1 | -0.175 to 0.540 | 1.253 | 0.0485 | 0.0536 | 1.131e-13 | 1.136e-13 | 0.65/0.15 | most used of its 39 devices in the netlists, 25 of them |
| sky130_fd_pr__nfet_01v8 | 110 | 1.505 | 114.4 | -0.460 to 0.480 | 1.040 | 0.0517 | 0.0647 | 1.321e-11 | 1.297e-11 | 0.65/0.15 | most used of its 39 devices in the netlists, 25 of them |
| sky130_fd_pr__nfet_01v8_lvt | 25 | 1.555 | 92.0 | -0.285 to 0.450 | 1.216 | 0.0486 | 0.0552 | 1.635e-12 | 1.616e-12 | 0.65/0.15 | not in the netlists, so the most used of their 42 n-channel devices, 25 of them |
| sky130_fd_pr__nfet_01v8_lvt | 110 | 1.555 | 118.3 | -0.585 to 0.365 | 0.960 | 0.0493 | 0.0600 | 1.073e-10 | 1.038e-10 | 0.65/0.15 | not in the netlists, so the most used of their 42 n-channel devices, 25 of them |
| sky130_fd_pr__pfet_01v8 | 25 | 1.471 | 87.0 | -0.495 to -0.155 | 2.781 | 0.1051 | 0.1281 | 2.789e-10 | 6.346e-10 | 1/0.15 | not in the netlists, so the most used of their 46 p-channel devices, 35 of them |
| sky130_fd_pr__pfet_01v8 | 110 | 1.464 | 111.3 | -0.880 to -0.325 | 1.659 | 0.0802 | 0.1292 | 1.683e-08 | 1.030e-07 | 1/0.15 | not in the netlists, so the most used of their 46 p-channel devices, 35 of them |
| sky130_fd_pr__pfet_01v8_hvt | 25 | 1.323 | 78.3 | -0.045 to 0.395 | 1.123 | 0.0382 | 0.0445 | 4.571e-15 | 4.664e-15 | 1/0.15 | most used of its 46 devices in the netlists, 35 of them |
| sky130_fd_pr__pfet_01v8_hvt | 110 | 1.321 | 100.5 | -0.400 to 0.245 | 0.942 | 0.0411 | 0.0500 | 1.181e-11 | 1.145e-11 | 1/0.15 | most used of its 46 devices in the netlists, 35 of them |
| sky130_fd_pr__special_nfet_01v8 | 25 | 1.409 | 83.4 | -0.125 to 0.515 | 1.288 | 0.0466 | 0.0503 | 4.061e-14 | 4.099e-14 | 0.36/0.15 | most used of its 3 devices in the netlists, 3 of them |
| sky130_fd_pr__special_nfet_01v8 | 110 | 1.408 | 107.1 | -0.400 to 0.455 | 1.058 | 0.0492 | 0.0607 | 6.543e-12 | 6.434e-12 | 0.36/0.15 | most used of its 3 devices in the netlists, 3 of them |

![Sweeps and fits of sky130_fd_pr__nfet_01v8](fit_nfet_01v8.png)

![Sweeps and fits of sky130_fd_pr__nfet_01v8_lvt](fit_nfet_01v8_lvt.png)

![Sweeps and fits of sky130_fd_pr__pfet_01v8](fit_pfet_01v8.png)

![Sweeps and fits of sky130_fd_pr__pfet_01v8_hvt](fit_pfet_01v8_hvt.png)

![Sweeps and fits of sky130_fd_pr__special_nfet_01v8](fit_special_nfet_01v8.png)
