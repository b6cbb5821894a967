pips ref_start: reference start-up from zero supply and from enable
* ----------------------------------------------------------------------------
*  ref_start.sp   reference start-up from supply ramps and enable
* ----------------------------------------------------------------------------

* ============================================================================
*  10 us ramp, en follows VDD
* ============================================================================
vfast sfast 0 pwl(0 0 10u {vdd})
rfast sfast vfast 1
xbuf_fast vfast 0 0 vfast vfast en_fast sky130_fd_sc_hd__buf_1
xref_fast vfast 0 en_fast fe_fast mir_fast ota_fast int_fast pips_reference
vm_fast ota_fast ota_fast_d 0
vf_fast fe_fast fe_fast_d 0
xl1_fast fe_fast_d fe_fast_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_fast mir_fast mir_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3_fast ota_fast_d ota_fast_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4_fast int_fast int_fast 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
*  1 ms ramp, en follows VDD
* ============================================================================
vslow sslow 0 pwl(0 0 1m {vdd})
rslow sslow vslow 1
xbuf_slow vslow 0 0 vslow vslow en_slow sky130_fd_sc_hd__buf_1
xref_slow vslow 0 en_slow fe_slow mir_slow ota_slow int_slow pips_reference
vm_slow ota_slow ota_slow_d 0
vf_slow fe_slow fe_slow_d 0
xl1_slow fe_slow_d fe_slow_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_slow mir_slow mir_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3_slow ota_slow_d ota_slow_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4_slow int_slow int_slow 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
*  10 us ramp, en rises 1 us after the supply settles
* ============================================================================
vlate slate 0 pwl(0 0 10u {vdd})
rlate slate vlate 1
ven_late en_src 0 pwl(0 0 11u 0 11.001u {vdd})
ren_late en_src en_in 1k
xbuf_late en_in 0 0 vlate vlate en_late sky130_fd_sc_hd__buf_1
xref_late vlate 0 en_late fe_late mir_late ota_late int_late pips_reference
vm_late ota_late ota_late_d 0
vf_late fe_late fe_late_d 0
xl1_late fe_late_d fe_late_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2_late mir_late mir_late 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3_late ota_late_d ota_late_d 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4_late int_late int_late 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vm_fast) i(vm_slow) i(vm_late) i(vf_fast) i(vf_slow) i(vf_late) v(en_late) i(vlate)

* The threshold is half the 10 uA typical output, the same at every corner.
let half = 5e-6

* fast ramp and late enable
tran 5n 40u
meas tran t_fast when i(vm_fast)=half rise=last
meas tran t_fast_fe when i(vf_fast)=half rise=last
meas tran t_en when v(en_late)=1.5 rise=1
meas tran t_late when i(vm_late)=half rise=last
meas tran t_late_fe when i(vf_late)=half rise=last
meas tran i_fast find i(vm_fast) at=39u
meas tran i_off find i(vlate) at=10.9u

* The front end's output comes through its gate filter, so it is timed too
* and the later one counts.
if t_fast_fe > t_fast
  let t_fast = t_fast_fe
end
if t_late_fe > t_late
  let t_late = t_late_fe
end

* Times before the supply settles count as zero.
let start_10us = 1e6 * (t_fast - 10e-6)
let start_en = 1e6 * (t_late - t_en)
if start_10us < 0
  let start_10us = 0
end
if start_en < 0
  let start_en = 0
end
echo "start_10us_us = $&start_10us"
echo "start_en_us = $&start_en"
let iref = 1e6 * i_fast
let ioff = -1e6 * i_off
echo "iref_ua = $&iref"
echo "idd_off_ua = $&ioff"
set start_first = "$&start_10us"
set start_second = "$&start_en"

* slow ramp
tran 100n 1.05m
meas tran t_slow when i(vm_slow)=half rise=last
meas tran t_slow_fe when i(vf_slow)=half rise=last
if t_slow_fe > t_slow
  let t_slow = t_slow_fe
end
let start_1ms = 1e6 * (t_slow - 1e-3)
if start_1ms < 0
  let start_1ms = 0
end
echo "start_1ms_us = $&start_1ms"

let start = start_1ms
if $start_first > start
  let start = $start_first
end
if $start_second > start
  let start = $start_second
end
echo "start_us = $&start"
.endc
.end
