pips ota_loop: integrator OTA return ratio in each switch state
* ----------------------------------------------------------------------------
*  ota_loop.sp   integrator OTA return ratio in each switch state
* ----------------------------------------------------------------------------

.include design/pips_integrator.spice

* ============================================================================
*  Supply, bias and logic levels
* ============================================================================

vdd      vdd 0 {vdd}
vhi      hi_src 0 {vdd}
vlo      lo_src 0 0
xb_en    hi_src 0 0 vdd vdd en   sky130_fd_sc_hd__buf_2
xb_rst1  hi_src 0 0 vdd vdd rst1 sky130_fd_sc_hd__buf_2
xb_rst0  lo_src 0 0 vdd vdd rst0 sky130_fd_sc_hd__buf_2
xb_trk1  hi_src 0 0 vdd vdd trk1 sky130_fd_sc_hd__buf_2
xb_trk0  lo_src 0 0 vdd vdd trk0 sky130_fd_sc_hd__buf_2
xb_trk1b lo_src 0 0 vdd vdd trk1_b sky130_fd_sc_hd__buf_2
xb_trk0b hi_src 0 0 vdd vdd trk0_b sky130_fd_sc_hd__buf_2

* Two references bias the six copies, so ib follows the corner.
xref1    vdd 0 en ib1 ib2 ib3 ib4 pips_reference
xref2    vdd 0 en ib5 ib6 ibx1 ibx2 pips_reference
xlx1     ibx1 ibx1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlx2     ibx2 ibx2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ============================================================================
*  One integrator per state
* ============================================================================
* Copy   state                        rst  DAC  out set to
* 1      integrating, start of window  0    off  1.2 V
* 2      integrating, full scale       0    off  0.5 V
* 3      DAC tracking                  0    on   1.2 V
* 4      DAC tracking, full scale      0    on   0.5 V
* 5      reset, SAR cycles             1    off  (unity gain)
* 6      reset, idle                   1    on   (unity gain)
*
* A Tian probe (vi, ii) sits between the OTA pin (drive) and out. While
* integrating, sum has no DC path, so two 1 Gohm resistors set the operating
* point; they act below 1 kHz only.

.subckt state VDD sum drive out rst trk trk_b hold en ib vout
xint     VDD 0 sum drive out vhold vsum rst hold en ib pips_integrator_loop

* gain-mirror drains and the cancel sink on sum, 0.15 pF at tt with 40 fF of wire
csum     sum 0 0.2p

* DAC top plates through their switch (estimate)
xdac_n   out trk   top 0   sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdac_p   out trk_b top VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdac_c   top 0 sky130_fd_pr__cap_mim_m3_1 W=46 L=46 MF=1

* comparator input on vhold (estimate)
cvhold   vhold 0 20f

* The booster and balance gates float while integrating and would settle by
* leakage; 100 Mohm to their reset sources gives them their sampled values.
rgate    xint.g12 xint.v12 100meg
rbal     xint.g14 xint.d14 100meg

rb1      out sum 1g
rb2      sum nb 1g
bnb      nb 0 v = 2*v(vsum) - v(vout)
.ends state

vset_hi  set_hi 0 1.2
vset_lo  set_lo 0 0.5
x1       vdd sum1 drive1 out1 rst0 trk0 trk0_b rst0 en ib1 set_hi state
x2       vdd sum2 drive2 out2 rst0 trk0 trk0_b rst0 en ib2 set_lo state
x3       vdd sum3 drive3 out3 rst0 trk1 trk1_b rst0 en ib3 set_hi state
x4       vdd sum4 drive4 out4 rst0 trk1 trk1_b rst0 en ib4 set_lo state
x5       vdd sum5 drive5 out5 rst1 trk0 trk0_b rst1 en ib5 set_hi state
x6       vdd sum6 drive6 out6 rst1 trk1 trk1_b rst1 en ib6 set_hi state

vi1      drive1 out1 dc 0 ac 0
ii1      0 drive1 dc 0 ac 0
vi2      drive2 out2 dc 0 ac 0
ii2      0 drive2 dc 0 ac 0
vi3      drive3 out3 dc 0 ac 0
ii3      0 drive3 dc 0 ac 0
vi4      drive4 out4 dc 0 ac 0
ii4      0 drive4 dc 0 ac 0
vi5      drive5 out5 dc 0 ac 0
ii5      0 drive5 dc 0 ac 0
vi6      drive6 out6 dc 0 ac 0
ii6      0 drive6 dc 0 ac 0

* ============================================================================
*  Return ratio
* ============================================================================

.control
save all

* voltage injection, then current injection, in every copy at once
foreach k 1 2 3 4 5 6
  alter vi$k acmag=1
  alter ii$k acmag=0
end
ac dec 40 1 5g
foreach k 1 2 3 4 5 6
  alter vi$k acmag=0
  alter ii$k acmag=1
end
ac dec 40 1 5g

* Tian's return ratio, with the sign turned so that lg is the loop gain,
* positive at DC for negative feedback. Principal phases are used: a lag of
* more than 180 deg at crossover reads as a negative margin.
foreach k 1 2 3 4 5 6
  let vx1 = ac1.v(drive$k)
  let ix1 = ac1.i(vi$k)
  let vx2 = ac2.v(drive$k)
  let ix2 = ac2.i(vi$k)
  let lg$k = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
  let lgdb$k = vdb(lg$k)
  let ph$k = vp(lg$k)*180/pi
  meas ac ugf$k when lgdb$k=0 fall=1
  meas ac phu$k find ph$k when lgdb$k=0 fall=1
  let pm$k = 180 + phu$k
  if pm$k > 180
    let pm$k = pm$k - 360
  end
  let phase = ph$k
  if abs(phase[0]) > 90
    echo "error: copy $k is not in negative feedback at DC"
  end
end

let pm_int = pm1
if pm2 < pm_int
  let pm_int = pm2
end
let pm_track = pm3
if pm4 < pm_track
  let pm_track = pm4
end
let pm_reset = pm5
if pm6 < pm_reset
  let pm_reset = pm6
end

* worst state, and its unity-gain frequency
let pm = pm1
let ugf = ugf1
foreach k 2 3 4 5 6
  if pm$k < pm
    let pm = pm$k
    let ugf = ugf$k
  end
end
let ugf_mhz = ugf/1e6

echo "pm_int_deg = $&pm_int"
echo "pm_track_deg = $&pm_track"
echo "pm_reset_deg = $&pm_reset"
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
