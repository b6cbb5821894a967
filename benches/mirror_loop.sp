* mirror_loop.sp   return ratio of the loop that holds x, Tian's method
* ----------------------------------------------------------------------------

.param cdet=30p idc=0 vsum_level=1.0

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
*  Conveyor and mirror
* ============================================================================

cdet   anode 0 {cdet}
ipmt   anode 0 {idc}
xc     vdd 0 anode x cancel en ibc pips_conveyor
xm     vdd 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
csum   sum  0 1p
vcan   cancel sum 0

* ============================================================================
*  Probe at the metal link between the level shift and the unit gates
* ============================================================================
* The mirror takes 4 uA with no signal, so the anode currents below give
* mirror input currents of 4 uA, 0.3 mA and 3 mA.

vprobe xm.gd xm.g dc 0 ac 0
iprobe 0 xm.g dc 0 ac 0

.control
let pm_list = vector(3)
let index = 0
foreach current 0 0.296m 2.996m
  alterparam idc = $current
  reset

  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 20G
  let tv = -v(xm.gd)/v(xm.g)
  set voltage_plot = $curplot

  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 20G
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
let pm_4u = pm_list[0]
let pm_0p3 = pm_list[1]
let pm_3 = pm_list[2]
let pm_worst = vecmin(pm_list)
echo "pm_4ua_deg = $&pm_4u"
echo "pm_0p3ma_deg = $&pm_0p3"
echo "pm_3ma_deg = $&pm_3"
echo "pm_deg = $&pm_worst"
.endc
.end
