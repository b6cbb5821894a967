* wake_gain: enable from sleep at gain code 15, mid-scale charge
* ----------------------------------------------------------------------------
*  wake_gain.sp   wake time and first conversion, gain code 15
* ----------------------------------------------------------------------------

* Mid-scale at gain 3.5
.param charge   = {8p / 3.5}
.param level_g3 = {vdd}
.param level_g2 = {vdd}
.param level_g1 = {vdd}
.param level_g0 = {vdd}

.include benches/wake.spice
.end
