* lase capacitance of {cell} pin {pin}{stored}
{models}
.include {netlist}

{instances}

.control
set filetype=binary
set appendwrite
save {vector}
{sweep}
.endc
.end
