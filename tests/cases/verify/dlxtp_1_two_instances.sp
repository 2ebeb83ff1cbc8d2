* dlxtp_1 leakage with one instance per stored value, looped by alter without reset
.lib {models} {section}
.include cell.spice
.option gmin=1e-18 abstol=1e-18
.nodeset v(x1.a_560_47#)={high} v(x1.a_713_21#)=0 v(x0.a_560_47#)=0 v(x0.a_713_21#)={high}

v1VPWR 1VPWR 0 {high}
v1VPB 1VPB 0 {high}
v1D 1D 0 0
v1GATE 1GATE 0 0
x1 1D 1GATE 0 0 1VPB 1VPWR 1Q sky130_fd_sc_hd__dlxtp_1

v0VPWR 0VPWR 0 {high}
v0VPB 0VPB 0 {high}
v0D 0D 0 0
v0GATE 0GATE 0 0
x0 0D 0GATE 0 0 0VPB 0VPWR 0Q sky130_fd_sc_hd__dlxtp_1

.control
set num_threads=1
set filetype=binary
set appendwrite
{sweep}
.endc
.end
