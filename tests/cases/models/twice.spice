* twice_gain is defined twice, and the second definition counts
.param twice_gain = 1
.subckt twice_nfet d g s b
m0 d g s b twice_nmos w=1u l=1u
.model twice_nmos nmos level=1 vto={shared_vth} kp={base_kp*twice_gain}
.ends twice_nfet
.param twice_gain = 2
