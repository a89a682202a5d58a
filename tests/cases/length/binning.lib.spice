* model library case for length::probe, at the kit's scale
.lib probe
.option scale=1.0u
.include binned.spice
.endl probe
