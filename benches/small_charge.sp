* small_charge.sp   front-end charge of small pulses within the window
* ----------------------------------------------------------------------------

.param vsum_level = 1.0
.param pe         = 0.16p
.param window     = 187.5n
.param spacing    = 1u
.param t_idle     = 0.3u
.param t_edge1    = {t_idle + window + 0.2u}

* Window edges, one pulse each: 1, 3, 10 and 30 p.e. at 40 ns, then 8 pC at
* 10 ns (the point of the line), 0 ns and 40 ns.
.param edge1 = {t_edge1}
.param edge2 = {t_edge1 + spacing}
.param edge3 = {t_edge1 + 2*spacing}
.param edge4 = {t_edge1 + 3*spacing}
.param edge5 = {t_edge1 + 4*spacing}
.param edge6 = {t_edge1 + 5*spacing}
.param edge7 = {t_edge1 + 6*spacing}
.param t_stop = {t_edge1 + 7*spacing}

.csparam window = {window}
.csparam t_idle = {t_idle}
.csparam edge1  = {edge1}
.csparam edge2  = {edge2}
.csparam edge3  = {edge3}
.csparam edge4  = {edge4}
.csparam edge5  = {edge5}
.csparam edge6  = {edge6}
.csparam edge7  = {edge7}
.csparam t_stop = {t_stop}
.csparam pe     = {pe}

.option klu reltol=1e-4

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
*  Anode and pulses
* ============================================================================
* 5 ns trapezoids with 1 ns edges

.param q1 = {1*pe}
.param q2 = {3*pe}
.param q3 = {10*pe}
.param q4 = {30*pe}
.param q8 = 8p

cdet   anode 0 30p
ipmt   anode 0 pwl(0 0 {t_idle} 0 {t_idle+window} 0
+ {edge1} 0 {edge1+40n} 0 {edge1+41n} {q1/5n} {edge1+45n} {q1/5n} {edge1+46n} 0 {edge1+window} 0
+ {edge2} 0 {edge2+40n} 0 {edge2+41n} {q2/5n} {edge2+45n} {q2/5n} {edge2+46n} 0 {edge2+window} 0
+ {edge3} 0 {edge3+40n} 0 {edge3+41n} {q3/5n} {edge3+45n} {q3/5n} {edge3+46n} 0 {edge3+window} 0
+ {edge4} 0 {edge4+40n} 0 {edge4+41n} {q4/5n} {edge4+45n} {q4/5n} {edge4+46n} 0 {edge4+window} 0
+ {edge5} 0 {edge5+10n} 0 {edge5+11n} {q8/5n} {edge5+15n} {q8/5n} {edge5+16n} 0 {edge5+window} 0
+ {edge6} 0 {edge6+1n} {q8/5n} {edge6+5n} {q8/5n} {edge6+6n} 0 {edge6+window} 0
+ {edge7} 0 {edge7+40n} 0 {edge7+41n} {q8/5n} {edge7+45n} {q8/5n} {edge7+46n} 0 {edge7+window} 0)

* ============================================================================
*  Front end into a virtual ground
* ============================================================================

xc     vddc 0 anode x cancel en ibc pips_conveyor
xm     vddm 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs    vsum 0 {vsum_level}
vsm    sum  0 {vsum_level}
csum   sum  0 1p
vcan   cancel sum 0

.tran 0.5n {t_stop} 0 0.5n
.save i(vsm) v(x) v(anode) v(xm.g)

.control
run

let isum = i(vsm)

* Trapezoid sums over the stored points, whose window edges are breakpoints
* of ipmt. meas integ moved by up to 5 fC at the anode with the step limit.
let n = length(time)
let t_start = time[0,n-2]
let t_end = time[1,n-1]
let slice = (isum[0,n-2] + isum[1,n-1])/2*(t_end - t_start)
let inside = (t_start ge t_idle) and (t_end le t_idle + window)
let q_idle = mean(slice*inside)*(n - 1)
let idle_na = q_idle/window*1e9
echo "idle_na = $&idle_na"

let edges = vector(7)
let edges[0] = edge1
let edges[1] = edge2
let edges[2] = edge3
let edges[3] = edge4
let edges[4] = edge5
let edges[5] = edge6
let edges[6] = edge7
let charge = vector(7)
let k = 0
while k < 7
  let inside = (t_start ge edges[k]) and (t_end le edges[k] + window)
  let charge[k] = 16*(mean(slice*inside)*(n - 1) - q_idle)
  let k = k + 1
end

* line through zero and 8 pC at 10 ns
let slope = charge[4]/8e-12
let pulse = vector(4)
let pulse[0] = pe
let pulse[1] = 3*pe
let pulse[2] = 10*pe
let pulse[3] = 30*pe
let error = vector(4)
let k = 0
while k < 4
  let error[k] = (charge[k] - slope*pulse[k])*1e15
  let k = k + 1
end
let e1 = error[0]
let e3 = error[1]
let e10 = error[2]
let e30 = error[3]
echo "err_1pe_fc = $&e1"
echo "err_3pe_fc = $&e3"
echo "err_10pe_fc = $&e10"
echo "err_30pe_fc = $&e30"
let worst = vecmax(abs(error))
echo "err_fc = $&worst"

let collected_1pe = charge[0]/pulse[0]
let collected_8pc = charge[4]/8e-12
echo "collected_1pe = $&collected_1pe"
echo "collected_8pc = $&collected_8pc"

* 8 pC at 0 and 40 ns against 10 ns
let early = (charge[5] - charge[4])*1e15
let late = (charge[6] - charge[4])*1e15
echo "shift_8pc_0ns_fc = $&early"
echo "shift_8pc_40ns_fc = $&late"

* Tail after 3 p.e., 100 to 187.5 ns after the edge. A deviation that
* changes sign in that span has no single-pole fit, so its time constant
* is left out.
let ta = edge2 + 100n
let tb = edge2 + window
let tr = edge2 - 5n
meas tran i_ref find isum at=$&tr
meas tran i_a find isum at=$&ta
meas tran i_b find isum at=$&tb
let da = i_a - i_ref
let db = i_b - i_ref
if da*db > 0
  if abs(db) < abs(da)
    let tau = 87.5/ln(da/db)
    echo "tau_sum_ns = $&tau"
  end
end
meas tran g_ref find v(xm.g) at=$&tr
meas tran g_a find v(xm.g) at=$&ta
meas tran g_b find v(xm.g) at=$&tb
meas tran x_ref find v(x) at=$&tr
meas tran x_b find v(x) at=$&tb
meas tran a_ref find v(anode) at=$&tr
meas tran a_b find v(anode) at=$&tb
let dga = g_a - g_ref
let dgb = g_b - g_ref
if dga*dgb > 0
  if abs(dgb) < abs(dga)
    let tau_g = 87.5/ln(dga/dgb)
    echo "tau_gate_ns = $&tau_g"
  end
end
let gate_mv = dgb*1e3
let x_mv = (x_b - x_ref)*1e3
let shift_mv = x_mv - gate_mv
let anode_mv = (a_b - a_ref)*1e3
echo "gate_left_mv = $&gate_mv"
echo "x_left_mv = $&x_mv"
echo "shift_left_mv = $&shift_mv"
echo "anode_left_mv = $&anode_mv"
.endc
.end
