* small_charges: zero, 1, 2 and 5 photoelectrons at unity gain
* ----------------------------------------------------------------------------
*  small_charges.sp   whole channel, the smallest charges
* ----------------------------------------------------------------------------

.include benches/channel.spice

.param vref_v = 0.712
.param cdet   = 30p

* Windows open at edges 60, 80, 100 and 120; trig is high for one cycle around each
.param t_first = {10n + 60 * period}
.param spacing = {20 * period}

.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam period  = {period}
.csparam vdd     = {vdd}

ven    en    0 pwl(0 0 5n 0 5.5n {vdd})
vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})
vtrig  trig  0 pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing})
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* 5 ns pulses, 10 ns into windows 1 to 3
ipulse1 anode 0 pwl(0 0 {t_first + 1*spacing + 10n} 0 {t_first + 1*spacing + 11n} {0.16p/5n}
+                   {t_first + 1*spacing + 15n} {0.16p/5n} {t_first + 1*spacing + 16n} 0)
ipulse2 anode 0 pwl(0 0 {t_first + 2*spacing + 10n} 0 {t_first + 2*spacing + 11n} {0.32p/5n}
+                   {t_first + 2*spacing + 15n} {0.32p/5n} {t_first + 2*spacing + 16n} 0)
ipulse3 anode 0 pwl(0 0 {t_first + 3*spacing + 10n} 0 {t_first + 3*spacing + 11n} {0.8p/5n}
+                   {t_first + 3*spacing + 15n} {0.8p/5n} {t_first + 3*spacing + 16n} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_first + 3 * spacing + 19 * period
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

* A conversion without valid prints no code, which leaves the figure missing
let index = 0
foreach electrons 0 1 2 5
  let t_read = t_first + index * spacing + 17.5 * period
  meas tran result find code at=$&t_read
  meas tran valid_level find v(valid) at=$&t_read
  if valid_level > half
    echo "code_$electrons = $&result"
  end
  let index = index + 1
end
.endc
.end
