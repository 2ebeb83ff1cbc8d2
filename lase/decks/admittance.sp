* lase admittance of {cell} pin {pin} at {bias} V
{models}
.include {netlist}
.temp {temperature}

{instances}

.control
set num_threads=1
set filetype=binary
save {vector}
ac lin 1 {frequency} {frequency}
write admittance.raw
.endc
.end
