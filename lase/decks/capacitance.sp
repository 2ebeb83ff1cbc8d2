* lase capacitance of {cell} pin {pin}{stored}
.lib {models} {section}
.include {netlist}

{instances}

.control
set filetype=binary
set appendwrite
save {vector}
{sweep}
.endc
.end
