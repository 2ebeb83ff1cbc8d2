* a cell that names a subckt which the library lacks
.subckt demo_unknown a y vdd vss
x0 y a vss vss deep_nfet
x1 y a vdd vdd no_such_pfet w=1 l=0.15
.ends demo_unknown
