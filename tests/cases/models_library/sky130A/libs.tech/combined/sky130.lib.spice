* Miniature of the kit's combined model library for the tests of seam.spice.models.
* Names follow the kit and every number is made up.

* Typical corner (tt)
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice

* Model files
.include continuous/models_global.spice
.include continuous/models_fet.spice

* Legacy discrete models
.include corners/tt.spice
.endl tt

* Slow corner (ss)
.lib ss
.param MC_MM_SWITCH=0
.param corner_factor=1

.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice

* Model files
.include continuous/models_global.spice
.include continuous/models_fet.spice

* Legacy discrete models
.include corners/ss.spice
.endl ss
