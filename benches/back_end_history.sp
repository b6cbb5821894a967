* back_end_history: arrival time and conversion memory of the back end alone
* ----------------------------------------------------------------------------
*  back_end_history.sp   back end, charge arrival and history
* ----------------------------------------------------------------------------

.include benches/fixture.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712

* ============================================================================
*  Clock, enable and trigger
* ============================================================================
* en is high from the start, so the run begins at the back end's operating
* point, the state after a long idle. The logic is ready by edge 60. Seven
* windows follow 20 cycles apart from edge 62, then the clock stops for
* 6.25 us with the back end idle, and one window opens at edge 402. Only
* one d_cosim engine can run in an ngspice process, so the conversions
* after idle cannot come from a second instance.
.param edge_first  = 62
.param spacing     = 20
.param edge_pause  = 200
.param edge_resume = 400
.param edge_last   = 402
.param t_first  = {10n + edge_first * period}
.param t_last   = {10n + edge_last * period}

.csparam period      = {period}
.csparam vdd         = {vdd}
.csparam edge_first  = {edge_first}
.csparam spacing     = {spacing}
.csparam edge_last   = {edge_last}

vclk        clk_source clk_burst pulse(0 {vdd} 10n 0.5n 0.5n {period/2 - 0.5n} {period} {edge_pause + 1})
vclk_resume clk_burst  0 pulse(0 {vdd} {10n + edge_resume * period} 0.5n 0.5n {period/2 - 0.5n} {period})
xclk_driver clk_source 0 0 VDD_BENCH VDD_BENCH clk sky130_fd_sc_hd__buf_4

ven    en    0 {vdd}
vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})
vtrig  trig  trig_last pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing * period} 7)
vtrig_last trig_last 0 pwl(0 0 {t_last - period/2} 0 {t_last - period/2 + 0.5n} {vdd}
+                          {t_last + period/2} {vdd} {t_last + period/2 + 0.5n} 0)

* ============================================================================
*  Back end and its stand-in for the front end
* ============================================================================
* An ideal source replaces the conveyor and the gain mirror: Q/16 in 5 ns on
* the front end's idle current at tt (130 nA, about 24 codes of pedestal).
* 0.15 pF stands for the front end's drains on sum. The integrator starts
* about 7 ns after the clock edge, so the early pulse starts at 10 ns.

xreference VDD 0 en_a ib_fe ib_mir ib_ota ib_int pips_reference
xback_end  clk rst_n en trig 0 0 0 0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready sum vsum vref ib_ota en_a gc3 gc2 gc1 gc0 VDD 0 pips_back_end
cfe sum 0 0.15p

* Charge in each window, at the typical scale of 1/16
.param idle  = 130n
.param eight = {0.5p / 5n}
.param full  = {1p / 5n}
.param start0 = {t_first + 0 * spacing * period + 10n}
.param start1 = {t_first + 1 * spacing * period + 10n}
.param start2 = {t_first + 2 * spacing * period + 10n}
.param start3 = {t_first + 3 * spacing * period + 10n}
.param start4 = {t_first + 4 * spacing * period + 40n}
.param start5 = {t_first + 5 * spacing * period + 10n}

* W0 8 pC after idle, W1 16, W2 8, W3 16, W4 8 at 40 ns, W5 16, W6 zero,
* W7 zero after idle
isum 0 sum pwl(0 {idle}
+ {start0} {idle} {start0 + 1n} {idle + eight} {start0 + 5n} {idle + eight} {start0 + 6n} {idle}
+ {start1} {idle} {start1 + 1n} {idle + full}  {start1 + 5n} {idle + full}  {start1 + 6n} {idle}
+ {start2} {idle} {start2 + 1n} {idle + eight} {start2 + 5n} {idle + eight} {start2 + 6n} {idle}
+ {start3} {idle} {start3 + 1n} {idle + full}  {start3 + 5n} {idle + full}  {start3 + 6n} {idle}
+ {start4} {idle} {start4 + 1n} {idle + eight} {start4 + 5n} {idle + eight} {start4 + 6n} {idle}
+ {start5} {idle} {start5 + 1n} {idle + full}  {start5 + 5n} {idle + full}  {start5 + 6n} {idle})

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let t_stop = 10n + (edge_last + 18) * period
tran 1n $&t_stop 0 2n

let half = vdd / 2
let code = 512*(v(code9) gt half) + 256*(v(code8) gt half) + 128*(v(code7) gt half)
+        + 64*(v(code6) gt half) + 32*(v(code5) gt half) + 16*(v(code4) gt half)
+        + 8*(v(code3) gt half) + 4*(v(code2) gt half) + 2*(v(code1) gt half) + (v(code0) gt half)

* ============================================================================
*  Codes
* ============================================================================
* Each code is registered 17 cycles after its window opens and read half a
* cycle later.

let edges = vector(8)
let index = 0
while index < 7
  let edges[index] = edge_first + index * spacing
  let index = index + 1
end
let edges[7] = edge_last

let codes = vector(8)
let valid_all = 1
let index = 0
while index < 8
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

if valid_all < 0.5
  echo "back_end_history: a conversion did not raise valid where expected"
else
  let eight_idle = codes[0]
  let eight_after_full = codes[2]
  let eight_late = codes[4]
  let zero_after_full = codes[6]
  let zero_idle = codes[7]
  let arrival = codes[4] - codes[2]
  let memory = codes[2] - codes[0]
  let memory_zero = codes[6] - codes[7]
  echo "code_eight_idle = $&eight_idle"
  echo "code_eight_after_full = $&eight_after_full"
  echo "code_eight_late = $&eight_late"
  echo "code_zero_after_full = $&zero_after_full"
  echo "code_zero_idle = $&zero_idle"
  echo "arrival_lsb = $&arrival"
  echo "memory_lsb = $&memory"
  echo "memory_zero_lsb = $&memory_zero"
end
.endc
.end
