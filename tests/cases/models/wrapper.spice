* a diode model with the file of its ideality factor included below it
.model wrapped_diode d is=1e-14 rs={wrapper_rs} n={child_n}
.param wrapper_rs = 10
.include wrapper_child.spice
