* lase fit {model} w={width} l={length} at {vdd} V
{models}
.option gmin={gmin} abstol={abstol}

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
x1 d g s b {model} w={width} l={length}

.control
set num_threads=1
set filetype=binary
set appendwrite
{sweeps}
.endc
.end
