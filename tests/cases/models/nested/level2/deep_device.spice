* an NMOS whose parameters sit in the sibling file
.subckt deep_nfet d g s b
m0 d g s b deep_nmos w = 2u l = 1u
.model deep_nmos nmos level=1 vto={deep_vth} kp={base_kp*deep_gain}
.ends deep_nfet
