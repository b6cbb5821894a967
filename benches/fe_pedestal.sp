* fe_pedestal: no-signal charge of the front end over one window
* ----------------------------------------------------------------------------
*  fe_pedestal.sp   front-end pedestal, one mismatch sample a run
* ----------------------------------------------------------------------------
*
* The conveyor and gain mirror at gain code 0 into a virtual ground at the
* summing level, as in fe_gain. The net idle current, cancel included, is
* integrated over the 187.5 ns window and counted in codes of 16.2 fC at the
* anode (1.01 fC at the summing node).

.param window = 187.5n
.param lsb_sum = {16.2f / 16}
.csparam window  = {window}
.csparam lsb_sum = {lsb_sum}

vddc  vddc  0 {vdd}
vddl  vddl  0 {vdd}
iibc  vddl  ibc 10u
iibm  vddl  ibm 10u

ven   en_in 0 {vdd}
vcode code_in 0 0
xben  en_in   0 0 vddl vddl en sky130_fd_sc_hd__buf_1
xbg3  code_in 0 0 vddl vddl g3 sky130_fd_sc_hd__buf_1
xbg2  code_in 0 0 vddl vddl g2 sky130_fd_sc_hd__buf_1
xbg1  code_in 0 0 vddl vddl g1 sky130_fd_sc_hd__buf_1
xbg0  code_in 0 0 vddl vddl g0 sky130_fd_sc_hd__buf_1

cdet  anode 0 30p
xc    vddc 0 anode x cancel en ibc pips_conveyor
xm    vddc 0 x sum vsum g3 g2 g1 g0 en ibm pips_gain_mirror
vvs   vsum 0 1.0
vsm   sum  0 1.0
vcan  cancel sum 0

.control
op
let idle = i(vsm)
let pedestal = idle * window / lsb_sum
let idle_na = idle * 1e9
echo "idle_na = $&idle_na"
echo "ped_fe_lsb = $&pedestal"
.endc
.end
