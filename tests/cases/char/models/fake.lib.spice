* Small model library in the layout of sky130.lib.spice

.lib tt
.param corner_factor=1
.include continuous/parameters_res_nom.spice
.include "continuous/parameters_cap_nom.spice"
.include rescap/res_typical__cap_typical.spice
.lib inner/nested.lib.spice shared
.endl tt

.lib ss
.param corner_factor=2
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl ss

.lib broken
.include continuous/missing.spice
.endl broken

.lib odd
.option scale=1e-6
.endl odd

.lib open
.param x=1
