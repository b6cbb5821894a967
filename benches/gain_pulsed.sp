* gain_pulsed.sp   pulsed charge gain of the 16 gain codes
* ----------------------------------------------------------------------------

.param vsum_level=1.0 bit3=0 bit2=0 bit1=0 bit0=0 qin=8p

* ============================================================================
*  Supplies, bias and code
* ============================================================================

vdd    vdd   0  {vdd}
iibc   vdd   ibc  10u
iibm   vdd   ibm  10u
ven    en_in 0  {vdd}
vc3    c3 0 {bit3*vdd}
vc2    c2 0 {bit2*vdd}
vc1    c1 0 {bit1*vdd}
vc0    c0 0 {bit0*vdd}
xben   en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbg3   c3 0 0 vdd vdd g3 sky130_fd_sc_hd__buf_1
xbg2   c2 0 0 vdd vdd g2 sky130_fd_sc_hd__buf_1
xbg1   c1 0 0 vdd vdd g1 sky130_fd_sc_hd__buf_1
xbg0   c0 0 0 vdd vdd g0 sky130_fd_sc_hd__buf_1

* ============================================================================
*  Anode and pulse
* ============================================================================
* Each code gets 8 pC/(1 + code/6) in 5 ns, the charge that integrates to the
* same current at the summing node as 8 pC at unity gain.

cdet   anode 0 30p
ipmt   anode 0 pwl(0 0 0.4u 0 0.401u {qin/5n} 0.405u {qin/5n} 0.406u 0)
xc     vdd 0 anode x cancel en ibc pips_conveyor
xm     vdd 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
csum   sum  0 1p
vcan   cancel sum 0

.control
set errors = ( )
let code = 0
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  set code_now = "$&code"
  let charge = 8e-12/(1 + code/6)
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam qin = $&charge
  reset
  tran 0.05n 0.6u
  let isum = i(vsm)
  meas tran q_idle integ isum from=0.180u to=0.368u
  meas tran q_pulse integ isum from=0.380u to=0.568u
  * ideal: charge/16 times the gain 1 + code/6, which is 0.5 pC for every code
  let err_now = ((q_pulse - q_idle)/0.5e-12 - 1)*100
  echo "code $code_now gain error, %: $&err_now"
  set errors = ( $errors "$&err_now" )
  destroy all
  let code = $code_now + 1
end

let err = vector(16)
let k = 0
foreach value $errors
  let err[k] = $value
  let k = k + 1
end
let worst = err[0]
let k = 1
while k < 16
  if abs(err[k]) > abs(worst)
    let worst = err[k]
  end
  let k = k + 1
end
let lowest = vecmin(err)
let highest = vecmax(err)
echo "code_err_min_pct = $&lowest"
echo "code_err_max_pct = $&highest"
echo "code_err_pct = $&worst"
.endc
.end
