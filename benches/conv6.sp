* conv6: six charges from zero to full scale at unity gain
* ----------------------------------------------------------------------------
*  conv6.sp   whole channel, six charges, straight-line fit
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p

* en and rst_n are high from the start, so the run begins at the channel's
* operating point, the state after a long idle, and the co-simulated control
* counts its wake cycles before the first clock edge
* (design/pips_ctrl_cosim.spice). Windows open at edges 8, 28, ... 108; trig
* is high for one cycle around each.
.param t_first = {10n + 8 * period}
.param spacing = {20 * period}

.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam period  = {period}
.csparam vdd     = {vdd}

ven    en    0 {vdd}
vrst_n rst_n 0 {vdd}
vtrig  trig  0 pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing})
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* Anode pulses 10 ns into windows 1 to 5; widths alternate between 5 and 10 ns
ipulse1 anode 0 pwl(0 0 {t_first + 1*spacing + 10n} 0 {t_first + 1*spacing + 11n} {3.2p/5n}
+                   {t_first + 1*spacing + 15n} {3.2p/5n} {t_first + 1*spacing + 16n} 0)
ipulse2 anode 0 pwl(0 0 {t_first + 2*spacing + 10n} 0 {t_first + 2*spacing + 11n} {6.4p/10n}
+                   {t_first + 2*spacing + 20n} {6.4p/10n} {t_first + 2*spacing + 21n} 0)
ipulse3 anode 0 pwl(0 0 {t_first + 3*spacing + 10n} 0 {t_first + 3*spacing + 11n} {9.6p/5n}
+                   {t_first + 3*spacing + 15n} {9.6p/5n} {t_first + 3*spacing + 16n} 0)
ipulse4 anode 0 pwl(0 0 {t_first + 4*spacing + 10n} 0 {t_first + 4*spacing + 11n} {12.8p/10n}
+                   {t_first + 4*spacing + 20n} {12.8p/10n} {t_first + 4*spacing + 21n} 0)
ipulse5 anode 0 pwl(0 0 {t_first + 5*spacing + 10n} 0 {t_first + 5*spacing + 11n} {16p/5n}
+                   {t_first + 5*spacing + 15n} {16p/5n} {t_first + 5*spacing + 16n} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_first + 5 * spacing + 19 * period
set xtrtol = 3
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

* One line a conversion for the fit; a conversion without valid writes no line
echo "# charge_pc code" > conv6_codes.txt
let index = 0
foreach charge 0 3.2 6.4 9.6 12.8 16
  let t_read = t_first + index * spacing + 17.5 * period
  meas tran result find code at=$&t_read
  meas tran valid_level find v(valid) at=$&t_read
  if valid_level > half
    echo "$charge $&result" >> conv6_codes.txt
    echo "code_$&index = $&result"
  end
  let index = index + 1
end
.endc
.end
