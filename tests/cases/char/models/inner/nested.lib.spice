* Nested section, included from fake.lib.spice

.lib shared
.param nested=1
+ more=2
.include ../continuous/parameters_res_nom.spice
.endl shared
