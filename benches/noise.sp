* noise: .noise of the front end and the integrator, 30 pF anode
* ----------------------------------------------------------------------------
*  noise.sp   input-referred charge noise before quantization
* ----------------------------------------------------------------------------
*
* Estimate from small-signal .noise, because ngspice devices are silent in
* transient. Two circuits share the deck: the front end into the integrator
* held in reset, whose summing-node current is sensed; and a second
* integrator in its tracking state, whose output noise is sampled. The post
* script weights and adds them, with the kT/C of the sampling capacitors.

.include design/pips_integrator.spice

.param cdet     = 30p
.param window   = 187.5n
.param c_int    = 1.5p
.param c_hold   = 4p
.param c_dac    = 4.3p

.csparam window = {window}
.csparam c_int  = {c_int}
.csparam c_hold = {c_hold}
.csparam c_dac  = {c_dac}

vdd VDD 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* ============================================================================
*  Front end into a summing node held in reset
* ============================================================================

cdet anode 0 {cdet}
ianode anode 0 dc 0 ac 1

xreference  VDD 0 en ib_fe ib_mir ib_ota ib_int pips_reference
xconveyor   VDD 0 anode x sum en ib_fe pips_conveyor
xmirror     VDD 0 x sum_mirror vsum low low low low en ib_mir pips_gain_mirror
vsense      sum_mirror sum 0
xintegrator VDD 0 sum out vhold vsum en en en ib_ota pips_integrator

* Sensed current as a voltage, 1 V per A, for .noise
hsense current 0 vsense 1

* ============================================================================
*  Integrator tracking, for the sampled output noise
* ============================================================================
* The bench-only 1 Tohm gives the operating point a DC path and adds
* 0.13 fA/rtHz, far below the mirror's noise.

xreference2  VDD 0 en ib_fe2 ib_mir2 ib_ota2 ib_int2 pips_reference
xintegrator2 VDD 0 sum2 out2 vhold2 vsum2 low en en ib_ota2 pips_integrator
csum2 sum2 0 0.5p
rdc2 out2 sum2 1T
* The DAC's bootstrapped switch holds no charge at an operating point, so the
* tracking load is drawn as a transmission gate and the top plates' 4.95 pF.
xtrack_n out2 VDD top2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrack_p out2 0 top2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
xtop2 top2 0 sky130_fd_pr__cap_mim_m3_1 W=49.7 L=49.7 MF=1
vdummy dummy 0 0 ac 1
rdummy dummy 0 1k

.control
set filetype = ascii
noise v(current) ianode dec 20 1 10g 1
setplot noise1
write noise_front_end.raw
noise v(out2) vdummy dec 20 1 10g 1
setplot noise3
write noise_integrator.raw
echo "window = $&window" > noise_settings.txt
echo "c_int = $&c_int" >> noise_settings.txt
echo "c_hold = $&c_hold" >> noise_settings.txt
echo "c_dac = $&c_dac" >> noise_settings.txt
.endc
.end
