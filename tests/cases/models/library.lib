* A small model library in the layout of a kit's combined library, for the model selection tests.

.lib tt
.param corner_factor=1
.param Mismatch_Factor=0 process_shift = 0.01
.include parameters.spice
.include "nested/devices.spice"
.include heavy.spice
.include wrapper.spice
.lib sections.lib pfets
.include first.spice
.include second.spice
.include twice.spice
.endl tt

* the same files with the two that define shared_vth in the other order
.lib swapped
.param corner_factor=1
.param Mismatch_Factor=0 process_shift = 0.01
.include parameters.spice
.include second.spice
.include first.spice
.include twice.spice
.endl swapped
