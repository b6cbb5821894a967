* fe_wake.sp   front end from enable to its operating point
* ----------------------------------------------------------------------------

.param qin=8p vsum_level=1.0 cdet=30p

* ============================================================================
*  Supplies, bias and enables
* ============================================================================
* Instance a wakes from a power-down operating point at 0.1 us, sleeps again
* from 3 us to 4 us and wakes a second time. Instance b is enabled from the
* start, so it sits at the settled operating point and gets the same pulses.

vdd    vdd   0  {vdd}
iibca  vdd   ibca 10u
iibma  vdd   ibma 10u
iibcb  vdd   ibcb 10u
iibmb  vdd   ibmb 10u
vena   en_a_in 0 pwl(0 0 0.1u 0 0.1005u {vdd} 3u {vdd} 3.0005u 0 4u 0 4.0005u {vdd})
venb   en_b_in 0 {vdd}
vcode  code_in 0 0
xbena  en_a_in 0 0 vdd vdd en_a sky130_fd_sc_hd__buf_1
xbenb  en_b_in 0 0 vdd vdd en_b sky130_fd_sc_hd__buf_1
xbg3   code_in 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_1
xbg2   code_in 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_1
xbg1   code_in 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_1
xbg0   code_in 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_1

* ============================================================================
*  Anodes and pulses
* ============================================================================
* 8 pC in 5 ns, 1.0 us after each enable edge of instance a

.param t1 = 1.1u
.param t2 = 5.0u
cdeta  anode_a 0 {cdet}
cdetb  anode_b 0 {cdet}
ipmta  anode_a 0 pwl(0 0 {t1} 0 {t1+1n} {qin/5n} {t1+5n} {qin/5n} {t1+6n} 0
+ {t2} 0 {t2+1n} {qin/5n} {t2+5n} {qin/5n} {t2+6n} 0)
ipmtb  anode_b 0 pwl(0 0 {t1} 0 {t1+1n} {qin/5n} {t1+5n} {qin/5n} {t1+6n} 0
+ {t2} 0 {t2+1n} {qin/5n} {t2+5n} {qin/5n} {t2+6n} 0)

* ============================================================================
*  Two front ends into virtual grounds
* ============================================================================

xca    vdd 0 anode_a x_a cancel_a en_a ibca pips_conveyor
xma    vdd 0 x_a sum_a vsum g3 g2 g1 g0 en_a ibma pips_gain_mirror
xcb    vdd 0 anode_b x_b cancel_b en_b ibcb pips_conveyor
xmb    vdd 0 x_b sum_b vsum g3 g2 g1 g0 en_b ibmb pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsma   sum_a 0 {vsum_level}
vsmb   sum_b 0 {vsum_level}
csuma  sum_a 0 1p
csumb  sum_b 0 1p
vcana  cancel_a sum_a 0
vcanb  cancel_b sum_b 0

.tran 0.1n 5.25u
.save v(x_a) v(x_b) v(anode_a) v(anode_b) i(vsma) i(vsmb)

.control
run
let isa = i(vsma)
let isb = i(vsmb)

* charge in a 188 ns window that opens 20 ns before each pulse, and the idle
* current over the 188 ns before it
meas tran qa1 integ isa from=1.080u to=1.268u
meas tran qb1 integ isb from=1.080u to=1.268u
meas tran qa2 integ isa from=4.980u to=5.168u
meas tran qb2 integ isb from=4.980u to=5.168u
meas tran ia1 avg isa from=0.892u to=1.080u
meas tran ib1 avg isb from=0.892u to=1.080u
meas tran xa1 find v(x_a) at=1.08u
meas tran xb1 find v(x_b) at=1.08u
meas tran aa1 find v(anode_a) at=1.08u
meas tran ab1 find v(anode_b) at=1.08u

* LSB of the typical scale, 16.2 fC at the anode, 1/16 of it at sum
let lsb_sum = 16.2e-15/16
let err_cold = (qa1 - qb1)/lsb_sum
let err_short = (qa2 - qb2)/lsb_sum
let worst = err_cold
if abs(err_short) > abs(err_cold)
  let worst = err_short
end
let idle_err = (ia1 - ib1)*1e9
let x_err = (xa1 - xb1)*1e3
let anode_err = (aa1 - ab1)*1e3
echo "wake_err_cold_lsb = $&err_cold"
echo "wake_err_short_lsb = $&err_short"
echo "wake_err_lsb = $&worst"
echo "idle_err_na = $&idle_err"
echo "x_err_mv = $&x_err"
echo "anode_err_mv = $&anode_err"
.endc
.end
