* lase second simulation of {cell} at {corner}
.lib {models} {section}
.include {netlist}
.option gmin={gmin} abstol={abstol}
{nodeset}

{sources}
{thermometer}
{instance}

.control
set filetype=binary
set appendwrite
{states}
.endc
.end
