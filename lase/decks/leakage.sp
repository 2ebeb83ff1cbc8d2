* lase leakage {cell} at {vdd} V
{models}
.include {netlist}
.option gmin={gmin} abstol={abstol}

{instances}

.control
set num_threads=1
set filetype=binary
set appendwrite
{sweep}
.endc
.end
