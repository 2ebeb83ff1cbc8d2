* lase second simulation of the pin capacitance of {cell} at {corner}{stored}
{models}
.include {netlist}
.temp {temperature}
{nodeset}

{sources}
{thermometer}
{instance}

.control
set num_threads=1
set filetype=binary
set appendwrite
save {vectors}
{runs}
.endc
.end
