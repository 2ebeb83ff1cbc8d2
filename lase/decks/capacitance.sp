* lase capacitance of {cell} pin {pin}{stored}
{models}
.include {netlist}

{instances}

.control
set num_threads=1
set filetype=binary
set appendwrite
save {vector}
{sweep}
.endc
.end
