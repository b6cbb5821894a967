# Converter: top plates reconnected in reset carried the last code

The first DAC tracked the integrator output whenever the control held track
high, which includes idle and the cycles after the last bit. At the end of a
conversion (E17) the bottom plates returned to VSS with the top plates still
floating, so the top plates held the last sample, and they were then
reconnected to out while the integrator was in reset. That dumped up to
2.2 pC, set by the last code, into the reset loop (20 pF reset load, 4 to
10 MHz crossover), which had three cycles before the next window opened.
At E0 the summing node and the sampled gate of the balance source M14 were
still off their settled values, by 2.3 mV and 6 mV at tt, and the start
sample froze that error.

`back_end_history` drives the summing node with Q/16 from an ideal source
and runs the back end alone (integrator, converter and control). Its
figures on the first design, at commit 6d24986 on the schematic, are given
below in LSB (code after the history minus code after idle).

| figure           | history                    | tt | ss_cold |
|------------------|----------------------------|----|---------|
| memory_lsb       | 8 pC 20 cycles after 16 pC | -2 | -6      |
| memory_zero_lsb  | zero 20 cycles after 16 pC | -3 | -7      |
| arrival_lsb      | 8 pC at 40 ns against 10 ns, both after 16 pC | -1 | -1 |

The error follows the last code and is nearly the same at zero and at 8 pC,
so the back end's share is an offset of the start sample, not a gain.

The top plates now follow out only while track is high inside the window
(cycles 4 and 5), gated by int_rst in pips_adc. Left floating outside the
window they kept the last sample until cycle 4, and the kick into the
integrating loop there moved the result by about 1.5 mV per volt of kick
(1.2 mV at ss_cold after idle, where the operating point leaves the plates
at 0 V), mostly through the comparator's input pair onto vhold. So the top
plates also rest at 5/9 VDD, through an LVT switch closed while hold is
high, from a divider of their own (nine 3.35 kohm res_high_po units with a
header, 60 uA). Within the three cycles before the next window the plates
settle to 7 % of their last sample's distance from the rest level.

With both changes and a rest level of 4/9 VDD, `back_end_history` read 0 LSB
for every figure at tt and ss_cold (commit 30a5806), and the integrator
output at E6 agreed within 0.2 mV across the histories. conv6 at tt then
read 2.10 LSB against its limit of 2 (1.50 LSB on the first design). Its
codes rose by up to 4 at 12.8 and 16 pC, which no longer follow a larger
charge that pulled them down, while 3.2 pC stayed 2 LSB below the line, as
small charges do through the front end's tail. The rest level moves the
codes by about one, so three levels were run on conv6 at tt, as given below.

| rest level | conv6 fit_lsb |
|------------|---------------|
| 3/9 VDD    | 1.43          |
| 4/9 VDD    | 2.10          |
| 5/9 VDD    | 1.55          |
| 6/9 VDD    | 1.55          |

5/9 VDD is kept. It is close to out in reset, where the first design's top
plates sat while idle, so the kick at cycle 4 is the one that design had
after idle.
