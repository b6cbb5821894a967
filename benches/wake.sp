* wake: enable from sleep at unity gain, 8 pC a conversion
* ----------------------------------------------------------------------------
*  wake.sp   wake time and first conversion, gain code 0
* ----------------------------------------------------------------------------

.param charge   = 8p
.param level_g3 = 0
.param level_g2 = 0
.param level_g1 = 0
.param level_g0 = 0

.include benches/wake.spice
.end
