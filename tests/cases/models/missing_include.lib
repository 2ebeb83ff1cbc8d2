.lib tt
.include parameters.spice
.include nested/absent.spice
.endl tt
