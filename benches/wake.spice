* ----------------------------------------------------------------------------
*  wake.spice   enable from sleep, and en dropped during a conversion
* ----------------------------------------------------------------------------
*
* The deck sets gain_code bits (level_g3..level_g0) and charge. trig stays
* high, so conversions follow back to back: the first window opens at the
* 60th edge after en rises (two synchronizer stages, 56 wake cycles, ready),
* and each later one 19 cycles on.

.include benches/fixture.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p
.param width  = 5n

* en rises before edge 0, falls in the SAR of the fourth conversion (edge 116
* plus 8.5 cycles), and rises again before edge 156.
.param t_enable  = 5n
.param t_drop    = {10n + 124.5 * period}
.param t_return  = {10n + 156 * period - 5n}
.param edge_one  = 59
.param edge_back = 215

* The settled codes come from three conversions more than 20 us after en
* returns. trig falls once the window after the return is open, and the clock
* stops in between with the channel idle, so the wait costs few time steps.
* Every switch falls in the clock's low half.
.param edge_pause   = 235
.param edge_settled = 816
.param t_trig_low = {10n + (edge_back + 0.75) * period}
.param t_resume   = {10n + (edge_settled - 0.25) * period}

.csparam t_enable     = {t_enable}
.csparam t_return     = {t_return}
.csparam period       = {period}
.csparam vdd          = {vdd}
.csparam edge_one     = {edge_one}
.csparam edge_back    = {edge_back}
.csparam edge_settled = {edge_settled}

* Clock, rising through vdd/2 at 10.25 ns + n x 31.25 ns. clk_run holds it
* low while en is low, where the channel gates it off anyway, and in the pause
* between edge_pause and edge_settled, so neither sets time steps of its own.
* It switches in the clock's low half. A sine squared by a tanh has no corners
* to restart the time step.
vclk     clk_sine 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-360 * 10.25n / period})
vclk_run clk_run  0 pwl(0 1
+                       {10n + 124.75 * period} 1 {10n + 124.75 * period + 1n} 0
+                       {10n + 155.75 * period} 0 {10n + 155.75 * period + 1n} 1
+                       {10n + (edge_pause + 0.75) * period} 1 {10n + (edge_pause + 0.75) * period + 1n} 0
+                       {10n + (edge_settled - 0.25) * period} 0 {10n + (edge_settled - 0.25) * period + 1n} 1)
bclk     clk      0 v = v(clk_run) * {vdd/2} * (1 + tanh(25 * (v(clk_sine) - {vdd/2}) / {vdd/2}))

cdet anode 0 {cdet}
xdut anode vref clk rst_n en trig g3 g2 g1 g0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready VDD 0 pipscint

ven en 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd}
+            {t_drop} {vdd} {t_drop + 0.5n} 0 {t_return} 0 {t_return + 0.5n} {vdd})
vrst_n rst_n 0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd})
vtrig  trig  0 pwl(0 0 {t_enable} 0 {t_enable + 0.5n} {vdd} {t_trig_low} {vdd} {t_trig_low + 0.5n} 0
+                  {t_resume} 0 {t_resume + 0.5n} {vdd})
vg3 g3 0 {level_g3}
vg2 g2 0 {level_g2}
vg1 g1 0 {level_g1}
vg0 g0 0 {level_g0}

* ============================================================================
*  A pulse 10 ns into every window
* ============================================================================
* The three woken conversions, the dropped one, the first after en returns,
* and the three settled ones

.param t_pulse0 = {10n + (edge_one + 0)  * period + 10n}
.param t_pulse1 = {10n + (edge_one + 19) * period + 10n}
.param t_pulse2 = {10n + (edge_one + 38) * period + 10n}
.param t_pulse3 = {10n + (edge_one + 57) * period + 10n}
.param t_pulse4 = {10n + edge_back * period + 10n}
.param t_pulse5 = {10n + edge_settled * period + 10n}
.param t_pulse6 = {10n + (edge_settled + 19) * period + 10n}
.param t_pulse7 = {10n + (edge_settled + 38) * period + 10n}
.param current  = {charge/width}
ipulse anode 0 pwl(0 0
+ {t_pulse0} 0 {t_pulse0 + 1n} {current} {t_pulse0 + width} {current} {t_pulse0 + width + 1n} 0
+ {t_pulse1} 0 {t_pulse1 + 1n} {current} {t_pulse1 + width} {current} {t_pulse1 + width + 1n} 0
+ {t_pulse2} 0 {t_pulse2 + 1n} {current} {t_pulse2 + width} {current} {t_pulse2 + width + 1n} 0
+ {t_pulse3} 0 {t_pulse3 + 1n} {current} {t_pulse3 + width} {current} {t_pulse3 + width + 1n} 0
+ {t_pulse4} 0 {t_pulse4 + 1n} {current} {t_pulse4 + width} {current} {t_pulse4 + width + 1n} 0
+ {t_pulse5} 0 {t_pulse5 + 1n} {current} {t_pulse5 + width} {current} {t_pulse5 + width + 1n} 0
+ {t_pulse6} 0 {t_pulse6 + 1n} {current} {t_pulse6 + width} {current} {t_pulse6 + width + 1n} 0
+ {t_pulse7} 0 {t_pulse7 + 1n} {current} {t_pulse7 + width} {current} {t_pulse7 + width + 1n} 0)

* ============================================================================
*  Time points at the edges of every window read
* ============================================================================
* The control sees the clock through an adc_bridge, which acts only at the
* simulator's time points. Without one at the crossing, the edge that samples
* the top plates moved by up to 0.9 ns from window to window while the plates
* still moved by about 1 mV/ns, and identical conversions read 2 LSB apart
* (wake_gain at tt). The corners of vmark force a time point at cycles 0, 4
* and 6 of each window; it drives only its own load.
.param t_mark0 = {10.25n + (edge_one + 0)  * period}
.param t_mark1 = {10.25n + (edge_one + 19) * period}
.param t_mark2 = {10.25n + (edge_one + 38) * period}
.param t_mark3 = {10.25n + edge_back * period}
.param t_mark4 = {10.25n + edge_settled * period}
.param t_mark5 = {10.25n + (edge_settled + 19) * period}
.param t_mark6 = {10.25n + (edge_settled + 38) * period}
vmark mark 0 pwl(0 0
+ {t_mark0} 0 {t_mark0 + 4*period} 1m {t_mark0 + 6*period} 0
+ {t_mark1} 0 {t_mark1 + 4*period} 1m {t_mark1 + 6*period} 0
+ {t_mark2} 0 {t_mark2 + 4*period} 1m {t_mark2 + 6*period} 0
+ {t_mark3} 0 {t_mark3 + 4*period} 1m {t_mark3 + 6*period} 0
+ {t_mark4} 0 {t_mark4 + 4*period} 1m {t_mark4 + 6*period} 0
+ {t_mark5} 0 {t_mark5 + 4*period} 1m {t_mark5 + 6*period} 0
+ {t_mark6} 0 {t_mark6 + 4*period} 1m {t_mark6 + 6*period} 0)
rmark mark 0 1meg

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* trtol stays at 1, the XSPICE default. With 2 or 3, wake_gain at ff_cold
* read its settled codes 2 LSB apart or a woken one 2 LSB off.
let t_stop = 10n + (edge_settled + 38 + 18) * period
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

* ============================================================================
*  Codes
* ============================================================================
* Windows open at edge_one + 19 k (k = 0 to 2 before the drop), edge_back,
* and edge_settled + 19 k (k = 0 to 2); each code is read half a cycle after
* its registering edge, 17 cycles on.

let edges = vector(7)
let edges[0] = edge_one
let edges[1] = edge_one + 19
let edges[2] = edge_one + 38
let edges[3] = edge_back
let edges[4] = edge_settled
let edges[5] = edge_settled + 19
let edges[6] = edge_settled + 38
let codes = vector(7)
let valid_all = 1
let index = 0
while index < 7
  let t_read = 10n + (edges[index] + 17.5) * period
  meas tran code_read find code at=$&t_read
  meas tran valid_read find v(valid) at=$&t_read
  let codes[index] = floor(code_read + 0.5)
  let valid_all = valid_all * (valid_read gt half)
  let index = index + 1
end

* ============================================================================
*  Figures
* ============================================================================
* A conversion that follows idle is compared with the settled one that follows
* idle, and one that follows another conversion with the last settled one,
* because the code depends on what came before (memory_lsb). No figure is
* given unless the last two settled conversions agree within 1 LSB.

let settled_idle = codes[4]
let settled = codes[6]
let settled_spread = abs(codes[6] - codes[5])
let memory = codes[4] - codes[6]
if valid_all < 0.5
  echo "wake: a conversion did not raise valid where expected"
else
  if settled_spread > 1
    echo "wake: the last two settled conversions differ by $&settled_spread LSB, so no figure is given"
  else
    let error = abs(codes - settled)
    let error[0] = abs(codes[0] - settled_idle)
    let error[3] = abs(codes[3] - settled_idle)
    let first_err = max(error[0], error[3])
    let code_first = codes[0]
    let code_third = codes[2]
    let code_back = codes[3]
    echo "code_first = $&code_first"
    echo "code_third = $&code_third"
    echo "code_back = $&code_back"
    echo "code_settled_after_idle = $&settled_idle"
    echo "code_settled = $&settled"
    echo "memory_lsb = $&memory"
    echo "settled_spread_lsb = $&settled_spread"
    echo "first_err_lsb = $&first_err"

    * Earliest woken conversion from which every later one is within 1 LSB
    let first_good = 3
    let index = 2
    while index >= 0
      if error[index] > 1
        break
      end
      let first_good = index
      let index = index - 1
    end
    if first_good < 3
      let wake_time = (10n + (edges[first_good] + 17) * period - t_enable) * 1e6
      echo "wake_us = $&wake_time"
    else
      let late_err = error[2]
      echo "wake: the third conversion is still $&late_err LSB from settled, so no wake time is given"
    end
  end
end
.endc
