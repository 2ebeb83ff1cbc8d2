* devices of this folder, in two files
.include level2/deep_device.spice
.include 'level2/deep_params.spice'
