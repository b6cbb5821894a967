* power: whole channel converting 8 pC pulses at 1 MS/s
* ----------------------------------------------------------------------------
*  power.sp   active supply power at 1 MS/s
* ----------------------------------------------------------------------------

.include benches/channel.spice
.include design/pips_ctrl_cosim.spice

.param vref_v = 0.712
.param cdet   = 30p
.param width  = 5n

* Windows open every 32 cycles (1 us) from edge 60; power is averaged over
* three whole periods starting at the second window.
.param t_first = {10n + 60 * period}
.param spacing = {32 * period}

.csparam t_first = {t_first}
.csparam spacing = {spacing}
.csparam vdd     = {vdd}
.csparam vref_v  = {vref_v}

ven    en    0 pwl(0 0 5n 0 5.5n {vdd})
vrst_n rst_n 0 pwl(0 0 5n 0 5.5n {vdd})
vtrig  trig  0 pulse(0 {vdd} {t_first - period/2} 0.5n 0.5n {period - 0.5n} {spacing})
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* 8 pC in every window, 10 ns in
ipulse anode 0 pulse(0 {8p/width} {t_first + 10n} 1n 1n {width - 1n} {spacing})

.control
save v(valid) i(vdd) i(vref)
let t_start = t_first + spacing
let t_stop = t_first + 4 * spacing
set xtrtol = 3
tran 1n $&t_stop 0 2n

meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_stop
meas tran iref_avg avg i(vref) from=$&t_start to=$&t_stop
let half = vdd / 2
meas tran t_fourth when v(valid)=$&half rise=4

* Supply currents flow out of the sources' positive nodes, so they read negative
if t_fourth > t_start
  let active = -idd_avg * vdd * 1e3
  let reference_uw = -iref_avg * vref_v * 1e6
  echo "active_mw = $&active"
  echo "vref_uw = $&reference_uw"
else
  echo "power: the channel did not convert in every period"
end
.endc
.end
