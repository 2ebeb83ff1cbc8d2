* a cell that uses the deep NMOS, the PMOS of the called section, the twice-defined NMOS and the wrapped diode
.subckt demo_cell in out vdd vss
x0 out in vss vss deep_nfet
x1 out in vdd vdd lib_pfet
x2 mid in vss vss twice_nfet
r0 vdd mid 10k
d0 vss out wrapped_diode
xbuffer out mid vdd vss demo_buffer
.ends demo_cell

.subckt demo_buffer a y vdd vss
x0 y a vss vss deep_nfet
r0 vdd y 100k
.ends demo_buffer
