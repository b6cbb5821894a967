* convert: one 8 pC anode pulse converted at unity gain
* ----------------------------------------------------------------------------
*  convert.sp   one conversion of the whole channel
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p
.param charge = 8p
.param width  = 5n

* Trigger sampled at edge 60, which opens the window (E0)
.param t_open = {10n + 60 * period}

.csparam t_open = {t_open}
.csparam period = {period}
.csparam vdd    = {vdd}

ven    en    0 pwl(0 0 5n 0 5.5n {vdd})
vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})
vtrig  trig  0 pwl(0 0 {t_open - period/2} 0 {t_open - period/2 + 0.5n} {vdd}
+                  {t_open + period/2} {vdd} {t_open + period/2 + 0.5n} 0)
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* Anode pulse 10 ns into the window, 1 ns edges
ianode anode 0 pwl(0 0 {t_open + 10n} 0 {t_open + 11n} {charge/width}
+                  {t_open + 10n + width} {charge/width} {t_open + 11n + width} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_open + 20 * period
tran 1n $&t_stop 0 2n

* Code registered at E17, read in the middle of that cycle
let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)
let t_read = t_open + 17.5 * period
meas tran result find code at=$&t_read
meas tran valid_level find v(valid) at=$&t_read
if valid_level > half
  echo "code = $&result"
else
  echo "convert: valid is low when the code is read"
end
.endc
.end
