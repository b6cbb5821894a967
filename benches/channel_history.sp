* channel_history: arrival time and conversion memory of the whole channel
* ----------------------------------------------------------------------------
*  channel_history.sp   whole channel, charge arrival and history
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p
.param width  = 5n

* ============================================================================
*  Enable, trigger and gain
* ============================================================================
* en and rst_n are high from the start, so the run begins at the channel's
* operating point, the state after a long idle, and the co-simulated control
* counts its wake cycles before the first clock edge
* (design/pips_ctrl_cosim.spice). Five windows follow 20 cycles apart from
* edge 8, after eight cycles of the clock's own ripple.
.param edge_first = 8
.param spacing    = 20
.param t_first = {10n + edge_first * period}

.csparam period     = {period}
.csparam vdd        = {vdd}
.csparam edge_first = {edge_first}
.csparam spacing    = {spacing}

ven    en    0 {vdd}
vrst_n rst_n 0 {vdd}
vtrig  trig  0 pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing * period} 5)
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* ============================================================================
*  Anode pulses
* ============================================================================
* W0 8 pC after idle, W1 16, W2 8, W3 16 and W4 8 at 40 ns. Every other
* pulse starts at the window edge.

.param eight = {8p / width}
.param full  = {16p / width}
.param start0 = {t_first + 0 * spacing * period}
.param start1 = {t_first + 1 * spacing * period}
.param start2 = {t_first + 2 * spacing * period}
.param start3 = {t_first + 3 * spacing * period}
.param start4 = {t_first + 4 * spacing * period + 40n}

ipulse anode 0 pwl(0 0
+ {start0} 0 {start0 + 1n} {eight} {start0 + width} {eight} {start0 + width + 1n} 0
+ {start1} 0 {start1 + 1n} {full}  {start1 + width} {full}  {start1 + width + 1n} 0
+ {start2} 0 {start2 + 1n} {eight} {start2 + width} {eight} {start2 + width + 1n} 0
+ {start3} 0 {start3 + 1n} {full}  {start3 + width} {full}  {start3 + width + 1n} 0
+ {start4} 0 {start4 + 1n} {eight} {start4 + width} {eight} {start4 + width + 1n} 0)

.control
save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* trtol stays at 1, the XSPICE default. With 3, memory read 2 LSB at ff_cold,
* and with 2, at ss_hot.
let t_stop = 10n + (edge_first + 4 * spacing + 18) * period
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

let edges = vector(5)
let index = 0
while index < 5
  let edges[index] = edge_first + index * spacing
  let index = index + 1
end

let codes = vector(5)
let valid_all = 1
let index = 0
while index < 5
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
* Arrival compares two 8 pC pulses that follow 16 pC alike, so the history
* is the same for both.

if valid_all < 0.5
  echo "channel_history: a conversion did not raise valid where expected"
else
  let eight_idle = codes[0]
  let eight_after_full = codes[2]
  let eight_late = codes[4]
  let arrival = abs(codes[4] - codes[2])
  let memory = abs(codes[2] - codes[0])
  echo "code_eight_idle = $&eight_idle"
  echo "code_eight_after_full = $&eight_after_full"
  echo "code_eight_late = $&eight_late"
  echo "arrival_lsb = $&arrival"
  echo "memory_lsb = $&memory"
end
.endc
.end
