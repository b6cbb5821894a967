* gain_change: the gain code changed between conversions
* ----------------------------------------------------------------------------
*  gain_change.sp   first conversion after a gain change
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p

.param t_first = {10n + 60 * period}
.param spacing = {20 * period}

.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam period  = {period}
.csparam vdd     = {vdd}

ven    en    0 pwl(0 0 5n 0 5.5n {vdd})
vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})
vtrig  trig  0 pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing})

* Code 0 for windows 0 and 1, 15 for windows 2 and 3, 0 again for window 4.
* Each change lands in the reset, three cycles before the trigger is sampled.
.param t_up   = {t_first + 2 * spacing - 3 * period}
.param t_down = {t_first + 4 * spacing - 3 * period}
vgain gain 0 pwl(0 0 {t_up} 0 {t_up + 0.5n} {vdd} {t_down} {vdd} {t_down + 0.5n} 0)
vg3 g3 gain 0
vg2 g2 gain 0
vg1 g1 gain 0
vg0 g0 gain 0

* 8 pC at code 0, 8/3.5 pC at code 15: the same code
.param t0 = {t_first + 0 * spacing + 10n}
.param t1 = {t_first + 1 * spacing + 10n}
.param t2 = {t_first + 2 * spacing + 10n}
.param t3 = {t_first + 3 * spacing + 10n}
.param t4 = {t_first + 4 * spacing + 10n}
.param i_unity = {8p/5n}
.param i_high  = {8p/3.5/5n}
ipulse anode 0 pwl(0 0
+ {t0} 0 {t0 + 1n} {i_unity} {t0 + 5n} {i_unity} {t0 + 6n} 0
+ {t1} 0 {t1 + 1n} {i_unity} {t1 + 5n} {i_unity} {t1 + 6n} 0
+ {t2} 0 {t2 + 1n} {i_high}  {t2 + 5n} {i_high}  {t2 + 6n} 0
+ {t3} 0 {t3 + 1n} {i_high}  {t3 + 5n} {i_high}  {t3 + 6n} 0
+ {t4} 0 {t4 + 1n} {i_unity} {t4 + 5n} {i_unity} {t4 + 6n} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_first + 4 * spacing + 19 * period
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

let codes = vector(5)
let valid_all = 1
let index = 0
while index < 5
  let t_read = t_first + index * spacing + 17.5 * period
  meas tran code_read find code at=$&t_read
  meas tran valid_read find v(valid) at=$&t_read
  let codes[index] = floor(code_read + 0.5)
  let valid_all = valid_all * (valid_read gt half)
  let index = index + 1
end

if valid_all < 0.5
  echo "gain_change: a conversion did not raise valid where expected"
else
  let code_unity = codes[1]
  let code_high_first = codes[2]
  let code_high = codes[3]
  let code_unity_back = codes[4]
  let err_up = abs(codes[2] - codes[3])
  let err_down = abs(codes[4] - codes[1])
  let change_err = max(err_up, err_down)
  echo "code_unity = $&code_unity"
  echo "code_high_first = $&code_high_first"
  echo "code_high = $&code_high"
  echo "code_unity_back = $&code_unity_back"
  echo "change_err_lsb = $&change_err"
end
.endc
.end
