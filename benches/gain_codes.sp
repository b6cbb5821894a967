* gain_codes.sp   DC current gain of the 16 gain codes
* ----------------------------------------------------------------------------

.param idc=0 vsum_level=1.0 bit3=0 bit2=0 bit1=0 bit0=0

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
*  Front end into a virtual ground
* ============================================================================
* 0.3 mA pulled from the anode is a mid-range signal for the mirror.

cdet   anode 0 30p
ipmt   anode 0 {idc}
xc     vdd 0 anode x cancel en ibc pips_conveyor
xm     vdd 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
vcan   cancel sum 0

.control
* results go to shell variables, since every op opens a new plot
set gains = ( )
let code = 0
while code < 16
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  set code_now = "$&code"
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  alterparam idc = 0
  reset
  op
  let i_zero = i(vsm)
  set zero_value = "$&i_zero"
  alterparam idc = 0.3m
  reset
  op
  let gain_now = (i(vsm) - $zero_value)/0.3m
  set gains = ( $gains "$&gain_now" )
  let code = $code_now + 1
end

let gain = vector(16)
let k = 0
foreach value $gains
  let gain[k] = $value
  let k = k + 1
end
let unit_step = gain[0]/6
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = (gain[k+1] - gain[k])/unit_step
  let k = k + 1
end
let min_step = vecmin(steps)
let max_step = vecmax(steps)
let g0 = gain[0]*16
let g15 = gain[15]*96/21
echo "gain_code0_rel = $&g0"
echo "gain_code15_rel = $&g15"
echo "min_step = $&min_step"
echo "max_step = $&max_step"
.endc
.end
