* lase second simulation of {cell} at {corner}
{models}
.include {netlist}
.option gmin={gmin} abstol={abstol}
{nodeset}

{sources}
{thermometer}
{instance}

.control
set num_threads=1
set filetype=binary
set appendwrite
{states}
.endc
.end
