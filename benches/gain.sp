jescascadeadc OTA gain from a clocked integrator walk

.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

* The input stays at zero for rest cycles while the CMFB settles out of reset. The output then
* walks to -0.85 V in three large steps and climbs to about +0.87 V in steps of 48 mV.
.param period=976.5625n speedlevel=0
.param hold=4 rest=8 walk=3 xwalk=-0.57 xramp=0.096
.param start={(hold+rest-1+0.75)*period} climb={(hold+rest+walk-1+0.75)*period}

* supply and references
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.35
Rrefp refp_source vrefp 20
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 20

* clock, phase 1 first
Vclk clk_source 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 50
xclock clk rst p1 p1d p2 p2d p1b p1db p2b p2db chop chopb strobe1 vdd 0 clockgen

* bias
Vspeed speed_source 0 {speedlevel*vdd}
Rspeed speed_source speed 1k
xbias speed vbp vbpc vbn vbnc vocm vcmi vdd 0 bias

* reset, released in phase 2
Vrst rst_source 0 pwl(0 {vdd} {(hold-0.25)*period} {vdd} {(hold-0.25)*period+1n} 0)
Rrst rst_source rst 1k

* input steps in mid phase 2
Vinp inp_source 0 pwl(0 0.9 {start} 0.9 {start+1n} {0.9+xwalk/2} {climb} {0.9+xwalk/2} {climb+1n} {0.9+xramp/2})
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 0.9 {start} 0.9 {start+1n} {0.9-xwalk/2} {climb} {0.9-xwalk/2} {climb+1n} {0.9-xramp/2})
Rinn inn_source vinn 100

* DAC idle
Rdpos dpos 0 1k
Rdneg dneg 0 1k

xint1 vinp vinn u1p u1n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db chop chopb
+ dpos dneg rst vdd 0 integrator1

* next stage, held in reset so that it only samples u1
xint2 u1p u1n u2p u2n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ dpos dneg vdd vdd 0 integrator2

* comparator input
Xcomparatorp u1p 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcomparatorn u1n 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
cwire_u1p u1p 0 20f
cwire_u1n u1n 0 20f

* Gear integration, to keep trapezoidal ringing at the switch edges out of the readings
.options method=gear klu

.control
save v(p2) v(rst) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(vdd)

* precise mode, 1.024 MHz
* Reset and rest run with the step limited by accuracy alone. The walk and climb, which give
* the readings, run under the 20 ns (precise) or 5 ns (fast) limit, because without it the
* fast-mode gain moved by 0.28 dB in a schematic run at ff.
set nostepsizelimit
stop when time = 11.474609375u
tran 20n 50.78125u
unset nostepsizelimit
resume
wrdata gain_precise.dat v(p2) v(rst) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(vdd)

* fast mode, 4.096 MHz
alterparam period=244.140625n
alterparam speedlevel=1
reset
delete all
set nostepsizelimit
stop when time = 2.86865234375u
tran 5n 12.6953125u
unset nostepsizelimit
resume
wrdata gain_fast.dat v(p2) v(rst) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(vdd)
.endc

.end
