* pedestal: zero charge at unity gain, one mismatch sample a run
* ----------------------------------------------------------------------------
*  pedestal.sp   pedestal code of the whole channel
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p

* en and rst_n are high from the start, so the run begins at the channel's
* operating point, the state after a long idle, and the co-simulated control
* counts its wake cycles before the first clock edge (design/pips_ctrl_cosim.spice).
* The trigger is sampled at edge 8, which opens the window (E0), after eight
* cycles of the clock's own ripple.
.param t_open = {10n + 8 * period}

.csparam t_open = {t_open}
.csparam period = {period}
.csparam vdd    = {vdd}

ven    en    0 {vdd}
vrst_n rst_n 0 {vdd}
vtrig  trig  0 pwl(0 0 {t_open - period/2} 0 {t_open - period/2 + 0.5n} {vdd}
+                  {t_open + period/2} {vdd} {t_open + period/2 + 0.5n} 0)
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = t_open + 18 * period
set xtrtol = 3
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
  echo "ped_lsb = $&result"
else
  echo "pedestal: valid is low when the code is read"
end
.endc
.end
