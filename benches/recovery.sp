jescascadeadc modulator, mode change and overload recovery

.include ../circuits/modulator.spice
.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice

* Segment lengths in cycles
* The run goes from precise to fast mode, the change that a supply droop calls for, and the
* overload comes in fast mode. The fast segment and the last one each leave at least 8 settled
* cycles after the longest recovery that their rows allow.
.param hold=20 precise=9 fast=29 overload=16 after=19
.param fullscale=0.9 vcm=0.9 xin=0.3 xover=1.2
.param slow={1/1.024e6} quick={1/4.096e6}
.param switch={(hold+precise)*slow}
.param overstart={switch+(fast-0.5)*quick} overend={overstart+overload*quick}
.param stop={switch+(fast+overload+after)*quick+5n}
.csparam stop={stop}

* supply and references
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.35
Rrefp refp_source vrefp 20
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 20

* input at +0.3 of full scale, then 1.2 of full scale for 16 fast cycles and back
* The steps fall in the middle of phase 2, while both sampling switches are open.
Vinp inp_source 0 pwl(0 {vcm+xin*fullscale/2} {overstart} {vcm+xin*fullscale/2}
+ {overstart+5n} {vcm+xover*fullscale/2} {overend} {vcm+xover*fullscale/2}
+ {overend+5n} {vcm+xin*fullscale/2})
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 {vcm-xin*fullscale/2} {overstart} {vcm-xin*fullscale/2}
+ {overstart+5n} {vcm-xover*fullscale/2} {overend} {vcm-xover*fullscale/2}
+ {overend+5n} {vcm-xin*fullscale/2})
Rinn inn_source vinn 100

* clock, 1.024 MHz then 4.096 MHz
* The two pulse sources stand in series for a glitch-free clock multiplexer. The precise clock
* stops high after its last cycle, and the fast clock starts its first low half a fast period
* later, so the switch makes no runt phase.
Vslow slow_clock 0 pulse({vdd} 0 {slow/2} 1n 1n {slow/2-1n} {slow} {hold+precise})
Vquick clk_source slow_clock pulse(0 {-vdd} {switch+quick/2} 1n 1n {quick/2-1n} {quick})
Rclk clk_source clk 50

* reset for the first 20 cycles, released in phase 2 of cycle 19
* The modulator benches hold 32 cycles. 20 are enough here, because both output common modes move
* less than 2 mV over cycles 11 to 14 of the reset at tt, ss and ss_cold, and the post script
* refuses a run in which they move more over the last 4 cycles of the reset.
Vrst rst_source 0 pwl(0 {vdd} {(hold-0.25)*slow} {vdd} {(hold-0.25)*slow+1n} 0)
Rrst rst_source rst 1k

* speed raised one precise cycle ahead of the fast clock
* The mode register sets speed just after the rising clock edge that starts the last precise
* cycle, so the bias has a whole precise cycle to rise before the first short phase 2.
Vspeed speed_source 0 pwl(0 0 {switch-slow+2n} 0 {switch-slow+3n} {vdd})
Rspeed speed_source speed 1k

xdut vinp vinn vrefp vrefn clk speed rst c1 c2 vdd 0 modulator

* bitstream pins load
Cc1 c1 0 100f
Cc2 c2 0 100f

.options method=gear klu

.control
* check that every OTA branch carries current at t = 0
op
let branch = vector(11)
let branch[0] = abs(@m.xdut.xint2.xamp.xtail.msky130_fd_pr__pfet_01v8[id])
let branch[1] = abs(@m.xdut.xint2.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[id])
let branch[2] = abs(@m.xdut.xint2.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[id])
let branch[3] = abs(@m.xdut.xint2.xamp.xsinkp.msky130_fd_pr__nfet_01v8[id])
let branch[4] = abs(@m.xdut.xint2.xamp.xsinkn.msky130_fd_pr__nfet_01v8[id])
let branch[5] = abs(@m.xdut.xint2.xamp.xncasp.msky130_fd_pr__nfet_01v8[id])
let branch[6] = abs(@m.xdut.xint2.xamp.xncasn.msky130_fd_pr__nfet_01v8[id])
let branch[7] = abs(@m.xdut.xint2.xamp.xpcasp.msky130_fd_pr__pfet_01v8[id])
let branch[8] = abs(@m.xdut.xint2.xamp.xpcasn.msky130_fd_pr__pfet_01v8[id])
let branch[9] = abs(@m.xdut.xint2.xamp.xtopp.msky130_fd_pr__pfet_01v8[id])
let branch[10] = abs(@m.xdut.xint2.xamp.xtopn.msky130_fd_pr__pfet_01v8[id])
let branch_min_ua = vecmin(branch)*1e6
echo "branch_min_ua = $&branch_min_ua"
if branch_min_ua < 0.5
  echo "Error: an OTA branch carries no current at t = 0"
end

* check the current sources of the extracted OTA1 by their headroom
let headroom = vector(5)
let headroom[0] = v(vdd) - v(xdut.xint1.xamp_tail)
let headroom[1] = v(vdd) - v(xdut.xint1.xamp_topp)
let headroom[2] = v(vdd) - v(xdut.xint1.xamp_topn)
let headroom[3] = v(xdut.xint1.xamp_foldp)
let headroom[4] = v(xdut.xint1.xamp_foldn)
let headroom_min_mv = vecmin(headroom)*1e3
echo "headroom_min_mv = $&headroom_min_mv"
if headroom_min_mv < 50
  echo "Error: a current source of OTA1 has no headroom at t = 0"
end

* record the planned end, then run the sequence
echo "$&stop" > stop.txt
save v(clk) v(speed) v(rst) v(vinp) v(vinn) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb) v(xdut.vbn)
set nostepsizelimit
tran 15.2587890625n $&stop
rusage time accept rejected > usage.txt

* write the raw time points
* No linearize: the post script reads each cycle 1 ns before a clock edge, which a coarse grid would blur.
wrdata recovery.dat v(clk) v(speed) v(rst) v(vinp) v(vinn) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb) v(xdut.vbn)
.endc

.end
