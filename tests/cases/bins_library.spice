* stand-in for the kit's combined models, a section for each case of the model-bin tests
.lib tt
.option scale=1.0u
.include bins_models.spice
.endl tt

.lib absent
.option scale=1.0u
.include bins_absent.spice
.endl absent

.lib garbled
.option scale=1.0u
.include bins_garbled.spice
.endl garbled

.lib unbinned
.option scale=1.0u
.include bins_unbinned.spice
.endl unbinned

.lib unscaled
.include bins_models.spice
.endl unscaled

.lib rescaled
.option scale=1.0u
.options scale=1.0n
.include bins_models.spice
.endl rescaled
