* conv8: zero and 8 pC at unity gain, untrimmed
* ----------------------------------------------------------------------------
*  conv8.sp   whole channel, zero and 8 pC
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

* vref stays at its typical value: this row is the untrimmed function check
.param vref_v = 0.712
.param cdet   = 30p

* Typical scale, charge a code
.param lsb_charge = 16.2f

* en and rst_n are high from the start, so the run begins at the channel's
* operating point, the state after a long idle, and the co-simulated control
* counts its wake cycles before the first clock edge
* (design/pips_ctrl_cosim.spice). Windows open at edges 8 and 28.
.param t_first = {10n + 8 * period}
.param spacing = {20 * period}

.csparam t_first    = {t_first}
.csparam spacing    = {spacing}
.csparam period     = {period}
.csparam vdd        = {vdd}
.csparam lsb_charge = {lsb_charge}

ven    en    0 {vdd}
vrst_n rst_n 0 {vdd}
vtrig  trig  0 pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing})
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* 8 pC in 5 ns, 10 ns into the second window
ipulse anode 0 pwl(0 0 {t_first + spacing + 10n} 0 {t_first + spacing + 11n} {8p/5n}
+                  {t_first + spacing + 15n} {8p/5n} {t_first + spacing + 16n} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_first + spacing + 19 * period
set xtrtol = 3
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

let t_zero = t_first + 17.5 * period
let t_eight = t_first + spacing + 17.5 * period
meas tran zero find code at=$&t_zero
meas tran eight find code at=$&t_eight
meas tran valid_zero find v(valid) at=$&t_zero
meas tran valid_eight find v(valid) at=$&t_eight

if valid_zero > half
  if valid_eight > half
    let gain_err = 100 * ((eight - zero) * lsb_charge / 8e-12 - 1)
    echo "zero_code = $&zero"
    echo "eight_code = $&eight"
    echo "gain_err_pct = $&gain_err"
  end
end
.endc
.end
