* ----------------------------------------------------------------------------
*  wake.spice   enable from sleep, and en dropped during a conversion
* ----------------------------------------------------------------------------
*
* The deck sets gain_code bits (level_g3..level_g0) and charge. trig stays
* high, so conversions follow back to back: the first window opens at the
* 52nd edge after en rises (two synchronizer stages, 48 wake cycles, ready),
* and each later one 19 cycles on.

.include benches/channel.spice

.param vref_v = 0.712
.param cdet   = 30p
.param width  = 5n

* en rises before edge 0, falls in the SAR of the fourth conversion (edge 108
* plus 8.5 cycles), and rises again before edge 148.
.param t_enable  = 5n
.param t_drop    = {10n + 116.5 * period}
.param t_return  = {10n + 148 * period - 5n}
.param edge_one  = 51
.param edge_back = 199

.csparam t_enable  = {t_enable}
.csparam period    = {period}
.csparam vdd       = {vdd}
.csparam edge_one  = {edge_one}
.csparam edge_back = {edge_back}

ven en 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd}
+            {t_drop} {vdd} {t_drop + 0.5n} 0 {t_return} 0 {t_return + 0.5n} {vdd})
vrst_n rst_n 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd})
vtrig  trig  0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd})
vg3 g3 0 {level_g3}
vg2 g2 0 {level_g2}
vg1 g1 0 {level_g1}
vg0 g0 0 {level_g0}

* A pulse 10 ns into every window, the dropped one included
.param t_pulse0 = {10n + (edge_one + 0)  * period + 10n}
.param t_pulse1 = {10n + (edge_one + 19) * period + 10n}
.param t_pulse2 = {10n + (edge_one + 38) * period + 10n}
.param t_pulse3 = {10n + (edge_one + 57) * period + 10n}
.param t_pulse4 = {10n + edge_back * period + 10n}
ipulse0 anode 0 pwl(0 0 {t_pulse0} 0 {t_pulse0 + 1n} {charge/width} {t_pulse0 + width} {charge/width} {t_pulse0 + width + 1n} 0)
ipulse1 anode 0 pwl(0 0 {t_pulse1} 0 {t_pulse1 + 1n} {charge/width} {t_pulse1 + width} {charge/width} {t_pulse1 + width + 1n} 0)
ipulse2 anode 0 pwl(0 0 {t_pulse2} 0 {t_pulse2 + 1n} {charge/width} {t_pulse2 + width} {charge/width} {t_pulse2 + width + 1n} 0)
ipulse3 anode 0 pwl(0 0 {t_pulse3} 0 {t_pulse3 + 1n} {charge/width} {t_pulse3 + width} {charge/width} {t_pulse3 + width + 1n} 0)
ipulse4 anode 0 pwl(0 0 {t_pulse4} 0 {t_pulse4 + 1n} {charge/width} {t_pulse4 + width} {charge/width} {t_pulse4 + width + 1n} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = 10n + (edge_back + 18) * period
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

* Codes of the first three conversions and of the first after the drop
let t_read0 = 10n + (edge_one + 17.5) * period
let t_read1 = t_read0 + 19 * period
let t_read2 = t_read0 + 38 * period
let t_read_back = 10n + (edge_back + 17.5) * period
meas tran first find code at=$&t_read0
meas tran second find code at=$&t_read1
meas tran settled find code at=$&t_read2
meas tran back find code at=$&t_read_back
meas tran valid0 find v(valid) at=$&t_read0
meas tran valid1 find v(valid) at=$&t_read1
meas tran valid2 find v(valid) at=$&t_read2
meas tran valid_back find v(valid) at=$&t_read_back
let all_valid = (valid0 gt half) * (valid1 gt half) * (valid2 gt half) * (valid_back gt half)

* The conversion 3 us after enable is taken as settled; the second is checked against it too
if all_valid > 0
  let error_first = abs(first - settled)
  let error_second = abs(second - settled)
  let error_back = abs(back - settled)
  let first_err = max(error_first, error_back)
  let wake_time = (t_read2 - 0.5 * period - t_enable) * 1e6
  if error_second <= 1
    let wake_time = (t_read1 - 0.5 * period - t_enable) * 1e6
  end
  if error_first <= 1
    let wake_time = (t_read0 - 0.5 * period - t_enable) * 1e6
  end
  echo "code_first = $&first"
  echo "code_second = $&second"
  echo "code_settled = $&settled"
  echo "code_back = $&back"
  echo "first_err_lsb = $&first_err"
  echo "wake_us = $&wake_time"
else
  echo "wake: a conversion did not raise valid where expected"
end
.endc
