* overrange: 3 and 10 times full scale, each followed by 8 pC
* ----------------------------------------------------------------------------
*  overrange.sp   recovery from over-range pulses, unity gain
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
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* Windows 1 to 5: 8 pC, 48 pC, 8 pC, 160 pC, 8 pC, each 5 ns long and 10 ns in
.param t1 = {t_first + 1 * spacing + 10n}
.param t2 = {t_first + 2 * spacing + 10n}
.param t3 = {t_first + 3 * spacing + 10n}
.param t4 = {t_first + 4 * spacing + 10n}
.param t5 = {t_first + 5 * spacing + 10n}
ipulse anode 0 pwl(0 0
+ {t1} 0 {t1 + 1n} {8p/5n}   {t1 + 5n} {8p/5n}   {t1 + 6n} 0
+ {t2} 0 {t2 + 1n} {48p/5n}  {t2 + 5n} {48p/5n}  {t2 + 6n} 0
+ {t3} 0 {t3 + 1n} {8p/5n}   {t3 + 5n} {8p/5n}   {t3 + 6n} 0
+ {t4} 0 {t4 + 1n} {160p/5n} {t4 + 5n} {160p/5n} {t4 + 6n} 0
+ {t5} 0 {t5 + 1n} {8p/5n}   {t5 + 5n} {8p/5n}   {t5 + 6n} 0)

.control
save v(valid) v(anode) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_first + 5 * spacing + 19 * period
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

let codes = vector(6)
let valid_all = 1
let index = 0
while index < 6
  let t_read = t_first + index * spacing + 17.5 * period
  meas tran code_read find code at=$&t_read
  meas tran valid_read find v(valid) at=$&t_read
  let codes[index] = floor(code_read + 0.5)
  let valid_all = valid_all * (valid_read gt half)
  let index = index + 1
end

if valid_all < 0.5
  echo "overrange: a conversion did not raise valid where expected"
else
  let code_8_before = codes[1]
  let code_3x = codes[2]
  let code_8_after_3x = codes[3]
  let code_10x = codes[4]
  let code_8_after_10x = codes[5]
  let err_3x = abs(codes[3] - codes[1])
  let err_10x = abs(codes[5] - codes[1])
  let recovery_err = max(err_3x, err_10x)
  let code_zero = codes[0]
  echo "code_zero = $&code_zero"
  echo "code_8_before = $&code_8_before"
  echo "code_3x = $&code_3x"
  echo "code_8_after_3x = $&code_8_after_3x"
  echo "code_10x = $&code_10x"
  echo "code_8_after_10x = $&code_8_after_10x"
  echo "recovery_err_lsb = $&recovery_err"
  let t_over = t_first + 2 * spacing
  meas tran anode_min_v min v(anode) from=$&t_over to=$&t_stop
end
.endc
.end
