* conv_zin.sp   input impedance of the conveyor, 1 kHz to 20 MHz
* ----------------------------------------------------------------------------

.include design/pips_integrator.spice

* cdet comes from the row (at), so the deck leaves it undefined.

* ============================================================================
*  Supplies and logic levels
* ============================================================================

vdd    VDD     0  {vdd}
ven    en_in   0  {vdd}
vcode  code_in 0  0
xben   en_in   0 0 VDD VDD en  sky130_fd_sc_hd__buf_2
xbrst  en_in   0 0 VDD VDD rst sky130_fd_sc_hd__buf_2
xbg3   code_in 0 0 VDD VDD gc3 sky130_fd_sc_hd__buf_2
xbg2   code_in 0 0 VDD VDD gc2 sky130_fd_sc_hd__buf_2
xbg1   code_in 0 0 VDD VDD gc1 sky130_fd_sc_hd__buf_2
xbg0   code_in 0 0 VDD VDD gc0 sky130_fd_sc_hd__buf_2

* ============================================================================
*  Front end as the top level wires it
* ============================================================================
* The conveyor and the mirror take their bias from the reference, so the
* impedance follows the reference's spread over the corners. The integrator
* holds sum in reset, as between conversions.

xreference  VDD 0 en ib_fe ib_mir ib_ota ib_int pips_reference
xconveyor   VDD 0 anode_in x sum en ib_fe pips_conveyor
xmirror     VDD 0 x sum vsum gc3 gc2 gc1 gc0 en ib_mir pips_gain_mirror
xintegrator VDD 0 sum out vhold vsum rst rst en ib_ota pips_integrator

* Wire-load estimates of the top level
cw_x     x     0 60f
cw_sum   sum   0 40f
cw_out   out   0 60f
cw_vhold vhold 0 40f
cw_vsum  vsum  0 40f

* ============================================================================
*  Anode and probe
* ============================================================================
* vmeas carries only the current into the conveyor, not the detector's own.

cdet   anode 0 {cdet}
iac    0 anode dc 0 ac 1
vmeas  anode anode_in 0

.control
ac dec 50 1k 20meg
let zin = mag(v(anode)/i(vmeas))
meas ac zin_max_ohm max zin from=1k to=20meg
meas ac zin_1mhz_ohm find zin at=1meg
.endc
.end
