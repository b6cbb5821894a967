* fe_full_scale.sp   charge gain of conveyor and gain mirror at 16 pC, code 0
* ----------------------------------------------------------------------------

* cdet comes from the row (at), so the deck leaves it undefined.
.param qfull=16p vsum_level=1.0

* KLU, as in fe_gain, where it gave the same figures at tt and ran a fifth
* faster. This deck ran with it at all five corners; it was not compared with
* a run without it.
.option klu

* ============================================================================
*  Supplies and bias
* ============================================================================

vddc   vddc  0  {vdd}
vddm   vddm  0  {vdd}
vddl   vddl  0  {vdd}
iibc   vddl  ibc  10u
iibm   vddl  ibm  10u

ven    en_in  0  {vdd}
vcode  code_in 0 0
xben   en_in  0 0 vddl vddl en  sky130_fd_sc_hd__buf_1
xbg3   code_in 0 0 vddl vddl g3 sky130_fd_sc_hd__buf_1
xbg2   code_in 0 0 vddl vddl g2 sky130_fd_sc_hd__buf_1
xbg1   code_in 0 0 vddl vddl g1 sky130_fd_sc_hd__buf_1
xbg0   code_in 0 0 vddl vddl g0 sky130_fd_sc_hd__buf_1

* ============================================================================
*  Anode and pulse
* ============================================================================
* 16 pC in 5 ns with 1 ns edges at 0.4 us, a 3.2 mA plateau

cdet   anode 0 {cdet}
ipmt   anode 0 pwl(0 0 0.4u 0 0.401u {qfull/5n} 0.405u {qfull/5n} 0.406u 0)

* ============================================================================
*  Front end into a virtual ground
* ============================================================================

xc     vddc 0 anode x cancel en ibc pips_conveyor
xm     vddm 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
csum   sum  0 1p
vcan   cancel sum 0

* A 0.2 ns step limit: without one, ngspice takes the 0.05 ns print step as
* the limit. 0.2 ns moved the gain by at most 0.02 % at tt and ss_cold.
.tran 0.05n 0.6u 0 0.2n
.save v(anode) v(x) i(vsm)

.control
run
let isum = i(vsm)

* 188 ns windows, idle and opening 20 ns before the pulse
meas tran q_idle integ isum from=0.180u to=0.368u
meas tran q_full integ isum from=0.380u to=0.568u

let ideal = 16e-12/16
let err = ((q_full - q_idle)/ideal - 1)*100
echo "gain_err_pct = $&err"

* drain margin of M2 over the pulse and its tail
let vds2 = v(x) - v(anode)
meas tran m2_vds_min_v min vds2 from=0.4u to=0.45u
meas tran x_min_v min v(x) from=0.4u to=0.45u
meas tran anode_min_v min v(anode) from=0.4u to=0.45u
.endc
.end
