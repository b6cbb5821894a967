pips adc_static: known levels converted through the conversion control
* ----------------------------------------------------------------------------
*  adc_static.sp   static conversions of pips_adc with pips_ctrl
* ----------------------------------------------------------------------------

.include design/pips_adc.spice

.param vstart = 1.2
.param lsb    = 0.675m
.param vref_v = 0.712

* KLU solves these transient runs about a fifth faster than the default
* sparse solver, with the same figures at tt. .noise decks keep the default.
.option klu

* ============================================================================
*  Supply, clock and reference
* ============================================================================

vdd     vdd 0 {vdd}
vclk    clk_src 0 pulse(0 {vdd} 0.5n 1n 1n 14.625n 31.25n)
xclk    clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reference through its pin and board decoupling
vref    vref_src 0 {vref_v}
rref    vref_src vref 10
cref    vref 0 1n

* ============================================================================
*  Input levels and start level
* ============================================================================

* integrator output, stepped down by the level after the window opens
vin     in_src 0 pwl(
+ 0 {vstart} 281.25n {vstart} 286.25n {vstart - 10*lsb} 500n {vstart - 10*lsb}
+ 505n {vstart} 1031.25n {vstart} 1036.25n {vstart - 100*lsb} 1250n {vstart - 100*lsb}
+ 1255n {vstart} 1781.25n {vstart} 1786.25n {vstart - 300*lsb} 2000n {vstart - 300*lsb}
+ 2005n {vstart} 2531.25n {vstart} 2536.25n {vstart - 500*lsb} 2750n {vstart - 500*lsb}
+ 2755n {vstart} 3281.25n {vstart} 3286.25n {vstart - 700*lsb} 3500n {vstart - 700*lsb}
+ 3505n {vstart} 4031.25n {vstart} 4036.25n {vstart - 900*lsb} 4250n {vstart - 900*lsb}
+ 4255n {vstart} 4781.25n {vstart} 4786.25n {vstart - 1000*lsb} 5000n {vstart - 1000*lsb}
+ 5005n {vstart} )
rin     in_src in 300

* start level: hold capacitor charged through 1 kohm while hold is high
vstart  start_src 0 {vstart}
shold   start_src vhold hold 0 hold_switch
.model  hold_switch sw vt={vdd/2} ron=1k roff=1e12
xhold   vhold 0 sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1

* ============================================================================
*  Conversion control
* ============================================================================

vrst    rst_n 0 pwl(0 0 20n 0 21n {vdd})
ven     en 0 {vdd}
vlo     lo 0 0
vhi     hi 0 {vdd}
vtrig   trig 0 pwl(
+ 0 0 234.375n 0 235.375n {vdd} 265.625n {vdd}
+ 266.625n 0 984.375n 0 985.375n {vdd} 1015.62n {vdd}
+ 1016.62n 0 1734.38n 0 1735.38n {vdd} 1765.62n {vdd}
+ 1766.62n 0 2484.38n 0 2485.38n {vdd} 2515.62n {vdd}
+ 2516.62n 0 3234.38n 0 3235.38n {vdd} 3265.62n {vdd}
+ 3266.62n 0 3984.38n 0 3985.38n {vdd} 4015.62n {vdd}
+ 4016.62n 0 4734.38n 0 4735.38n {vdd} 4765.62n {vdd}
+ 4766.62n 0 )

.model  pips_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pips_ctrl.vvp"]
* One threshold: a band would pass clk through x, and Icarus takes both 0-x
* and x-1 as rising edges, so the control would step twice a cycle.
.model  to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model  from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.model  not        d_inverter rise_delay=1p fall_delay=1p

* gain 0, wake count 2
ato     [clk rst_n en trig lo lo lo lo lo lo lo lo hi lo cmp]
+       [clk_d rst_n_d en_d trig_d g3_d g2_d g1_d g0_d w5_d w4_d w3_d w2_d w1_d w0_d cmp_d] to_logic
actrl   [clk_d rst_n_d en_d trig_d g3_d g2_d g1_d g0_d w5_d w4_d w3_d w2_d w1_d w0_d cmp_d]
+       [int_rst_b hold_b track_b compare_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+        gc3_d gc2_d gc1_d gc0_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d ready_d]
+       pips_ctrl_vvp

* int_rst, hold and track leave the co-simulated top inverted
ainv_rst   int_rst_b int_rst_d not
ainv_hold  hold_b    hold_d    not
ainv_track track_b   track_d   not
afrom   [int_rst_d hold_d track_d compare_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+        q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d valid_d]
+       [int_rst hold track_l compare_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l
+        q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 valid] from_logic

* logic levels to the converter through kit buffers
xbtrack track_l   0 0 vdd vdd track   sky130_fd_sc_hd__buf_2
xbcomp  compare_l 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
xbd9    d9_l      0 0 vdd vdd d9      sky130_fd_sc_hd__buf_2
xbd8    d8_l      0 0 vdd vdd d8      sky130_fd_sc_hd__buf_2
xbd7    d7_l      0 0 vdd vdd d7      sky130_fd_sc_hd__buf_2
xbd6    d6_l      0 0 vdd vdd d6      sky130_fd_sc_hd__buf_2
xbd5    d5_l      0 0 vdd vdd d5      sky130_fd_sc_hd__buf_2
xbd4    d4_l      0 0 vdd vdd d4      sky130_fd_sc_hd__buf_2
xbd3    d3_l      0 0 vdd vdd d3      sky130_fd_sc_hd__buf_2
xbd2    d2_l      0 0 vdd vdd d2      sky130_fd_sc_hd__buf_2
xbd1    d1_l      0 0 vdd vdd d1      sky130_fd_sc_hd__buf_2
xbd0    d0_l      0 0 vdd vdd d0      sky130_fd_sc_hd__buf_2

* ============================================================================
*  Converter
* ============================================================================

xdut    vdd 0 in vhold vref track int_rst hold en compare clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp pips_adc
ccmp    cmp 0 5f                 $ flop input of the logic

* ============================================================================
*  Codes and straight-line fit
* ============================================================================

.control
save v(vdd) v(valid) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
tran 1n 5500n 0 2n
let half = v(vdd)[0]/2
compose levels values 10 100 300 500 700 900 1000
let count = length(levels)
let codes = levels * 0
let k = 0
while k < count
  let nth = k + 1
  let tv = -1
  meas tran tv when v(valid)=$&half rise=$&nth
  if tv < 0
    echo "Error: conversion $&nth gave no valid pulse"
  end
  let ts = tv + 5n
  let code = 0
  foreach b 9 8 7 6 5 4 3 2 1 0
    let bit = -1
    meas tran bit find v(q$b) at=$&ts
    if bit < 0
      echo "Error: bit $b of conversion $&nth not read"
    end
    let code = code + 2^$b * (bit gt half)
  end
  let codes[k] = code
  let level = levels[k]
  echo "code_$&level = $&code"
  let k = k + 1
end

* least squares of code against level in mV
let x = levels * 0.675
let y = codes
let sx = mean(x)
let sy = mean(y)
let slope = mean((x - sx) * (y - sy)) / mean((x - sx) * (x - sx))
let residual = y - sy - slope * (x - sx)
let worst = vecmax(abs(residual))
let lsb_fit = 1 / slope
echo "fit_lsb = $&worst"
echo "lsb_mv = $&lsb_fit"
.endc

.end
