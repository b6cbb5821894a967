* conv_zin.sp   input impedance of the conveyor, 1 kHz to 20 MHz
* ----------------------------------------------------------------------------

* cdet comes from the row (at), so the deck leaves it undefined.
.param vsum_level=1.0

* ============================================================================
*  Supplies and bias
* ============================================================================

vdd    vdd   0  {vdd}
iibc   vdd   ibc  10u
iibm   vdd   ibm  10u
ven    en_in 0  {vdd}
vcode  code_in 0 0
xben   en_in  0 0 vdd vdd en  sky130_fd_sc_hd__buf_1
xbg3   code_in 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_1
xbg2   code_in 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_1
xbg1   code_in 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_1
xbg0   code_in 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_1

* ============================================================================
*  Anode, probe and load
* ============================================================================
* vmeas carries only the current into the conveyor, not the detector's own.

cdet   anode 0 {cdet}
iac    0 anode dc 0 ac 1
vmeas  anode anode_in 0
xc     vdd 0 anode_in x cancel en ibc pips_conveyor
xm     vdd 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
csum   sum  0 1p
vcan   cancel sum 0

.control
ac dec 50 1k 20meg
let zin = mag(v(anode)/i(vmeas))
meas ac zin_max_ohm max zin from=1k to=20meg
meas ac zin_1mhz_ohm find zin at=1meg
.endc
.end
