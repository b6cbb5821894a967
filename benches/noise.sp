* noise: .noise of the front end and the integrator, 30 pF anode
* ----------------------------------------------------------------------------
*  noise.sp   input-referred charge noise before quantization
* ----------------------------------------------------------------------------
*
* Estimate from small-signal .noise, because ngspice devices are silent in
* transient. Three circuits share the deck: the front end into the integrator
* held in reset, whose current into the summing node (mirror output and cancel
* sink) is sensed; the integrator as the DAC tracks it, noise taken on the top
* plates; and the integrator in reset, noise taken as the start sample that
* the window's result is measured from. The post script weights and adds them.

.include design/pips_integrator.spice

.param cdet     = 30p
.param window   = 187.5n
.param c_int    = 1.5p

.csparam window = {window}
.csparam c_int  = {c_int}

vdd VDD 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* ============================================================================
*  Front end into a summing node held in reset
* ============================================================================

cdet anode 0 {cdet}
ianode anode 0 dc 0 ac 1

xreference  VDD 0 en ib_fe ib_mir ib_ota ib_int pips_reference
xconveyor   VDD 0 anode x sum_mirror en ib_fe pips_conveyor
xmirror     VDD 0 x sum_mirror vsum low low low low en ib_mir pips_gain_mirror
vsense      sum_mirror sum 0
xintegrator VDD 0 sum out vhold vsum en en en ib_ota pips_integrator

* Sensed current as a voltage, 1 V per A, for .noise
hsense current 0 vsense 1

* ============================================================================
*  Integrator at the end of the window, DAC tracking
* ============================================================================
* The booster and balance gates float while integrating and would drift to
* leakage at an operating point, so bench sources hold them through 100 Mohm
* at the values sampled in reset. The bench resistors only give DC paths, so
* they are noiseless.

xreference2  VDD 0 en ib_fe2 ib_mir2 ib_ota2 ib_int2 pips_reference
xintegrator2 VDD 0 sum2 out2 vhold2 vsum2 low en en ib_ota2 pips_integrator
csum2    sum2 0 0.2p
rdc2     out2 sum2 1T noisy=0
rgate2   xintegrator2.xloop.g12 gate2 100meg noisy=0
vgate2   gate2 0 0.5
rbal2    xintegrator2.xloop.g14 balance2 100meg noisy=0
vbal2    balance2 0 1

* The DAC's bootstrapped switch holds no charge at an operating point, so the
* tracking load is drawn as a transmission gate and the top plates' 4.95 pF.
xtrack_n2 out2 VDD top2 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrack_p2 out2 0   top2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtop2     top2 0 sky130_fd_pr__cap_mim_m3_1 W=49.7 L=49.7 MF=1

* noise gain probe, ac only
iprobe2  0 vsum2 dc 0 ac 1

* ============================================================================
*  Integrator in reset, the start sample
* ============================================================================
* Release freezes the summing node, p and vhold, and out then moves by the
* noise gain times the summing node's change. The start sample is therefore
* (noise gain) v(sum) - v(p) + v(vhold), formed by two bench sources.
* The booster and balance gates are sampled at the same edge and keep their
* values through the window, where the loop absorbs them as it did in reset,
* so 1 uF freezes each here.

xreference3  VDD 0 en ib_fe3 ib_mir3 ib_ota3 ib_int3 pips_reference
xintegrator3 VDD 0 sum3 out3 vhold3 vsum3 en en en ib_ota3 pips_integrator
csum3    sum3 0 0.2p
cgate3   xintegrator3.xloop.g12 0 1u
cbal3    xintegrator3.xloop.g14 0 1u

xtrack_n3 out3 VDD top3 0   sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrack_p3 out3 0   top3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtop3     top3 0 sky130_fd_pr__cap_mim_m3_1 W=49.7 L=49.7 MF=1

egain3   scaled3 0      sum3   0                      1
estart3  start3  scaled3 vhold3 xintegrator3.xloop.p   1

* ============================================================================
*  Front end's capacitance at the summing node
* ============================================================================
* The tracking and start copies carry the front end's capacitance on sum
* without its noise. It is measured on a copy held at the summing level and
* set on csum2 and csum3, with the top level's 40 fF of wire.

xreference4 VDD 0 en ib_fe4 ib_mir4 ib_ota4 ib_int4 pips_reference
cdet4       anode4 0 {cdet}
xconveyor4  VDD 0 anode4 x4 sum4 en ib_fe4 pips_conveyor
xmirror4    VDD 0 x4 sum4 level4 low low low low en ib_mir4 pips_gain_mirror
vlevel4     level4 0 {5*vdd/9}
vsum4       sum4 0 dc {5*vdd/9} ac 1

vdummy dummy 0 0 ac 1
rdummy dummy 0 1k

.control
set filetype = ascii

* sampled gates at their reset values
op
let gate = v(xintegrator3.xloop.g12)
let balance = v(xintegrator3.xloop.g14)
alter vgate2 dc = $&gate
alter vbal2 dc = $&balance

* front end's capacitance on sum
ac lin 1 1meg 1meg
let c_front = -imag(i(vsum4)) / (2 * pi * 1e6) + 40e-15
set c_text = "$&c_front"
alter csum2 = $c_text
alter csum3 = $c_text

* noise gain, out over sum, in the flat band
ac dec 10 1k 1meg
let ratio = mag(v(top2)/v(sum2))
meas ac noise_gain find ratio at=100k
set gain_text = "$&noise_gain"
alter egain3 gain = $gain_text

noise v(current) ianode dec 20 1 10g 1
setplot previous
write noise_front_end.raw
noise v(top2) vdummy dec 20 1 10g 1
setplot previous
write noise_tracking.raw
noise v(start3) vdummy dec 20 1 10g 1
setplot previous
write noise_start.raw

echo "window = $&window" > noise_settings.txt
echo "c_int = $&c_int" >> noise_settings.txt
echo "noise_gain = $gain_text" >> noise_settings.txt
echo "c_front = $c_text" >> noise_settings.txt
.endc
.end
