* included by models_sections.spice
.param included_here=1
