* fe_gain.sp   charge gain of conveyor and gain mirror at 8 pC, code 0
* ----------------------------------------------------------------------------

.param qin=8p vsum_level=1.0

* KLU solves these transient runs about a fifth faster than the default
* sparse solver, with the same figures at tt. .noise decks keep the default.
.option klu

* ============================================================================
*  Supplies and bias
* ============================================================================

vddc   vddc  0  {vdd}
vddm   vddm  0  {vdd}
vddl   vddl  0  {vdd}
iibc   vddl  ibc  10u
iibm   vddl  ibm  10u

* Logic levels reach the blocks through kit buffers.
ven    en_in  0  {vdd}
vcode  code_in 0 0
xben   en_in  0 0 vddl vddl en  sky130_fd_sc_hd__buf_1
xbg3   code_in 0 0 vddl vddl g3 sky130_fd_sc_hd__buf_1
xbg2   code_in 0 0 vddl vddl g2 sky130_fd_sc_hd__buf_1
xbg1   code_in 0 0 vddl vddl g1 sky130_fd_sc_hd__buf_1
xbg0   code_in 0 0 vddl vddl g0 sky130_fd_sc_hd__buf_1

* ============================================================================
*  Anode and pulses
* ============================================================================
* Trapezoids with 1 ns edges: 8 pC in 5 ns at 1.0 us and 8 pC in 10 ns at
* 1.5 us. The full-scale pulse and M2's drain margin have their own bench,
* fe_full_scale.

cdet   anode 0 30p
ipmt   anode 0 pwl(0 0
+ 1u 0 1.001u {qin/5n} 1.005u {qin/5n} 1.006u 0
+ 1.5u 0 1.501u {qin/10n} 1.510u {qin/10n} 1.511u 0)

* ============================================================================
*  Front end into a virtual ground
* ============================================================================
* vsm stands in for the integrator's summing node; csum is its capacitance.

xc     vddc 0 anode x cancel en ibc pips_conveyor
xm     vddm 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
csum   sum  0 1p
vcan   cancel sum 0

* A 0.2 ns step limit: without one, ngspice takes the 0.05 ns print step as
* the limit. 0.2 ns moved the gain by at most 0.02 % at tt and ss_cold.
.tran 0.05n 1.7u 0 0.2n
.save i(vsm) i(vddc) i(vddm)

.control
run
let isum = i(vsm)

* charge in 188 ns windows that open 20 ns before each pulse
meas tran q_idle integ isum from=0.580u to=0.768u
meas tran q_5ns  integ isum from=0.980u to=1.168u
meas tran q_10ns integ isum from=1.480u to=1.668u
meas tran i_idle avg isum from=0.580u to=0.768u

let ideal = 8e-12/16
let err5  = ((q_5ns - q_idle)/ideal - 1)*100
let err10 = ((q_10ns - q_idle)/ideal - 1)*100
let worst = err5
if abs(err10) > abs(err5)
  let worst = err10
end
echo "gain_err_5ns_pct = $&err5"
echo "gain_err_10ns_pct = $&err10"
echo "gain_err_pct = $&worst"
let idle = i_idle*1e9
echo "idle_na = $&idle"

* supply current of each block, idle
meas tran i_conv avg i(vddc) from=0.580u to=0.768u
meas tran i_mirr avg i(vddm) from=0.580u to=0.768u
let conv_ua = -i_conv*1e6
let mirr_ua = -i_mirr*1e6
echo "idd_conveyor_ua = $&conv_ua"
echo "idd_mirror_ua = $&mirr_ua"
.endc
.end
