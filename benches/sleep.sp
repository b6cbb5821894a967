* sleep: power-down entered during a conversion, fast corner and 85 C
* ----------------------------------------------------------------------------
*  sleep.sp   supply current powered down
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p
.param width  = 5n

* en falls in the SAR of the conversion that opens at edge 60; the current is
* averaged over 1 us starting 10 us later.
.param t_open = {10n + 60 * period}
.param t_drop = {t_open + 10.5 * period}

.csparam t_drop = {t_drop}
.csparam vdd    = {vdd}
.csparam period = {period}

ven    en    0 pwl(0 0 5n 0 5.5n {vdd} {t_drop} {vdd} {t_drop + 0.5n} 0)
vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})
vtrig  trig  0 pwl(0 0 {t_open - period/2} 0 {t_open - period/2 + 0.5n} {vdd}
+                  {t_open + period/2} {vdd} {t_open + period/2 + 0.5n} 0)
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

ipulse anode 0 pwl(0 0 {t_open + 10n} 0 {t_open + 11n} {8p/width}
+                  {t_open + 10n + width} {8p/width} {t_open + 11n + width} 0)

.control
save i(vdd) v(anode)
let t_from = t_drop + 10u
let t_to = t_from + 1u
set xtrtol = 3
tran 1n $&t_to 0 5n

meas tran idd_avg avg i(vdd) from=$&t_from to=$&t_to
* Start and end as one-cycle averages, because the sine clock is never still
let t_start_end = t_from + period
let t_end_start = t_to - period
meas tran idd_start avg i(vdd) from=$&t_from to=$&t_start_end
meas tran idd_end avg i(vdd) from=$&t_end_start to=$&t_to
let idd = -idd_avg * 1e6
let drift = abs(idd_end - idd_start) * 1e6

* Settled means the current no longer moves over the averaging interval
echo "idd_ua = $&idd"
echo "idd_drift_ua = $&drift"
.endc
.end
