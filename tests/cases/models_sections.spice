* a model library shaped as the kit's, with two sections
.lib tt
.param corner_factor=1
.include models_included.spice
.endl tt

.lib tt_mm
.param corner_factor=2
.include models_included.spice
.endl tt_mm

.lib nested
.lib models_sections.spice tt
.endl nested

.lib missing
.include models_absent.spice
.endl missing

.lib open
.param corner_factor=3
