jescascadeadc untrimmed offset of the first integrator

.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice

* The decision alternates every cycle from the release of reset, so the DAC charge cancels
* over each pair of cycles and the output drifts by the offset alone. A half-scale input
* in the first free cycle centres the resulting +-0.225 V square wave on zero.
.param period=976.5625n
.param hold=4 free=33 xcentre=0.45
.param release={(hold-0.25)*period}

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

* bias, precise mode
Vspeed speed_source 0 0
Rspeed speed_source speed 1k
xbias speed vbp vbpc vbn vbnc vocm vcmi vdd 0 bias

* reset, released in phase 2
Vrst rst_source 0 pwl(0 {vdd} {release} {vdd} {release+1n} 0)
Rrst rst_source rst 1k

* input shorted at the common mode, except for one centring cycle
Vinp inp_source 0 pwl(0 0.9 {release} 0.9 {release+1n} {0.9+xcentre/2} {release+period} {0.9+xcentre/2} {release+period+1n} 0.9)
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 0.9 {release} 0.9 {release+1n} {0.9-xcentre/2} {release+period} {0.9-xcentre/2} {release+period+1n} 0.9)
Rinn inn_source vinn 100

* decision source, +1 in the first free cycle, changing in mid phase 2
Vdecp decp_source 0 pulse(0.85 0.95 {release} 1n 1n {period-1n} {2*period})
Rdecp decp_source decp 1k
Vdecn decn_source 0 pulse(0.95 0.85 {release} 1n 1n {period-1n} {2*period})
Rdecn decn_source decn 1k
xdecide decp decn p1 p2d rst d dpos dneg vdd 0 comparator

xint1 vinp vinn u1p u1n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db chop chopb
+ dpos dneg rst vdd 0 integrator1

* next stage, held in reset so that it only samples u1
xint2 u1p u1n u2p u2n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ dpos2 dneg2 vdd vdd 0 integrator2
Rdpos2 dpos2 0 1k
Rdneg2 dneg2 0 1k

* loop comparator, a load on u1 with its own kickback
xload u1p u1n strobe1 p2d rst dload dposload dnegload vdd 0 comparator

* wire loads
cwire_u1p u1p 0 20f
cwire_u1n u1n 0 20f

* Gear integration, to keep trapezoidal ringing at the switch edges out of the readings
.options method=gear klu

.control
save v(p1) v(p2) v(rst) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(vcmi) v(dpos) v(dneg) v(vdd)

* The readings are levels held at phase ends, so accuracy alone sets the time step.
set nostepsizelimit
tran 4n 36.1328125u
wrdata offset.dat v(p1) v(p2) v(rst) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(vcmi) v(dpos) v(dneg) v(vdd)
.endc

.end
