* lase gate current of the loaded models
{models}
.option gmin={gmin} abstol={abstol}
.temp {temperature}

{devices}

.control
set num_threads=1
set filetype=binary
op
{lets}
write gate.raw {vectors}
.endc
.end
