* a library with two sections, of which the kit's section calls one
.lib pfets
.subckt lib_pfet d g s b
m0 d g s b lib_pmos w=2u l=1u
.ends lib_pfet
.model lib_pmos pmos level=1 vto={-base_vth} kp={base_kp/2}
.endl pfets

.lib unused
.subckt never_used a b
r1 a b 1k
.ends never_used
.endl unused
