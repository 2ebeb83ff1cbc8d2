* parameters of every device
.param base_kp = 1e-4
.param
+ base_vth = {0.4 + process_shift}  $ shifted by the corner
