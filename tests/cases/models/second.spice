.param shared_vth = 0.5
