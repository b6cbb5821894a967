* conv_loop.sp   return ratio of the conveyor loop, Tian's method
* ----------------------------------------------------------------------------

* cdet comes from the row (at), so the deck leaves it undefined.
.param idc=0 istep=0

* ============================================================================
*  Supplies and logic levels
* ============================================================================

vdd    VDD     0  {vdd}
ven    en_in   0  {vdd}
vcode  code_in 0  0
xben   en_in   0 0 VDD VDD en  sky130_fd_sc_hd__buf_2
xbg3   code_in 0 0 VDD VDD gc3 sky130_fd_sc_hd__buf_2
xbg2   code_in 0 0 VDD VDD gc2 sky130_fd_sc_hd__buf_2
xbg1   code_in 0 0 VDD VDD gc1 sky130_fd_sc_hd__buf_2
xbg0   code_in 0 0 VDD VDD gc0 sky130_fd_sc_hd__buf_2

* ============================================================================
*  Conveyor with its loads
* ============================================================================
* Bias from the reference, as the top level wires it. The loop is read at
* steady anode currents up to the 3 mA peak, which the integrator in reset
* cannot take, so a source holds sum and vsum at the integrator's 5/9 VDD.

cdet   anode 0 {cdet}
ipmt   anode 0 dc {idc} pwl(0 {idc} 200n {idc} 201n {idc+istep})
xreference VDD 0 en ib_fe ib_mir ib_ota ib_int pips_reference
xconveyor  VDD 0 anode x sum en ib_fe pips_conveyor
xmirror    VDD 0 x sum vsum gc3 gc2 gc1 gc0 en ib_mir pips_gain_mirror
vvs    vsum 0 {5*vdd/9}
vsm    sum  0 {5*vdd/9}
cw_x   x    0 60f

* ============================================================================
*  Probe at the metal link between M1's drain and M2's gate
* ============================================================================
* vprobe sits across the link, so it sets the series voltage of Tian's method;
* the link carries no current in the current-injection run.

vprobe xconveyor.g2 xconveyor.g2m dc 0 ac 0
iprobe 0 xconveyor.g2m dc 0 ac 0

.csparam cdet_row = {cdet}

.control
let pm_list = vector(3)
let index = 0
foreach current 0 0.3m 3m
  alterparam idc = $current
  reset

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10k 20G
  let tv = -v(xconveyor.g2)/v(xconveyor.g2m)
  set voltage_plot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10k 20G
  let iab = i(vprobe)
  let ti = iab/(1 + iab)
  let tvv = {$voltage_plot}.tv
  let ret = (tvv*ti - 1)/(tvv + ti + 2)
  let ret_mag = mag(ret)
  let ret_phase = cph(ret)*180/pi
  let ret_dc = ret_mag[0]
  echo "return ratio at $current A, lowest frequency: $&ret_dc"

  * A loop whose return ratio never reaches 1 has no crossover to judge.
  let pm_list[index] = 180
  if vecmax(ret_mag) > 1
    meas ac f_cross when ret_mag=1 fall=1
    meas ac phase_cross find ret_phase at=f_cross
    let pm_list[index] = 180 - abs(phase_cross)
  end
  let index = index + 1
end
let pm_idle = pm_list[0]
let pm_0p3 = pm_list[1]
let pm_3 = pm_list[2]
let pm_worst = vecmin(pm_list)
echo "pm_idle_deg = $&pm_idle"
echo "pm_0p3ma_deg = $&pm_0p3"
echo "pm_3ma_deg = $&pm_3"
echo "pm_deg = $&pm_worst"

* Small-step cross-check at 10 pF: 20 uA more pulled from the anode. The
* anode dips and returns almost to its old level, so the overshoot is the
* rebound past the settled level as a share of the dip. The row runs this
* deck once for each anode capacitance; the check runs in the 10 pF one.
if cdet_row < 11e-12
alterparam idc = 0
alterparam istep = 20u
reset
tran 0.02n 400n
meas tran v_before find v(anode) at=199n
meas tran v_low min v(anode) from=200n to=400n
meas tran v_after avg v(anode) from=350n to=400n
let v_half = (v_low + v_after)/2
meas tran t_back when v(anode)=v_half rise=1 from=200n
meas tran v_high max v(anode) from=t_back to=400n
let overshoot = (v_high - v_after)/(v_after - v_low)*100
echo "overshoot_pct = $&overshoot"
end
.endc
.end
