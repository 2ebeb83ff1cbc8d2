.param deep_vth = {base_vth + 0.05} deep_gain=1.5
