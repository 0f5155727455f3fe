jescascadeadc model block run, both integrators

.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice

* scripts/model_blocks.py fills in the fields in double angle brackets: the clock, the mode, and for each
* loop the input and the decision of every cycle after the release of reset.
.param period=<<PERIOD>> speedlevel=<<SPEED>> hold=<<HOLD>>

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

* loop 1 input, changed in mid phase 2
Vinp1 inp1_source 0 pwl(<<INPUT1P>>)
Rinp1 inp1_source vinp1 100
Vinn1 inn1_source 0 pwl(<<INPUT1N>>)
Rinn1 inn1_source vinn1 100

* loop 2 input, its own source in place of u1
Vinp2 inp2_source 0 pwl(<<INPUT2P>>)
Rinp2 inp2_source vinp2 100
Vinn2 inn2_source 0 pwl(<<INPUT2N>>)
Rinn2 inn2_source vinn2 100

* decisions, changed in phase 1, both lines high while a DAC is idle
Vdecision1 decision1_source 0 pwl(<<DECISION1>>)
Rdecision1 decision1_source decision1 1k
Vdecision1b decision1b_source 0 pwl(<<DECISION1B>>)
Rdecision1b decision1b_source decision1b 1k
Vdecision2 decision2_source 0 pwl(<<DECISION2>>)
Rdecision2 decision2_source decision2 1k
Vdecision2b decision2b_source 0 pwl(<<DECISION2B>>)
Rdecision2b decision2b_source decision2b 1k

* steer DAC 1 in phase 2, dpos = NOR(decisionb, p2db), dneg = NOR(decision, p2db)
Xposseries11 posmid1 decision1b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xposseries12 dpos1 p2db posmid1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpospull11 dpos1 decision1b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpospull12 dpos1 p2db 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnegseries11 negmid1 decision1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnegseries12 dneg1 p2db negmid1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnegpull11 dneg1 decision1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnegpull12 dneg1 p2db 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* steer DAC 2 the same way
Xposseries21 posmid2 decision2b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xposseries22 dpos2 p2db posmid2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpospull21 dpos2 decision2b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpospull22 dpos2 p2db 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnegseries21 negmid2 decision2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnegseries22 dneg2 p2db negmid2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnegpull21 dneg2 decision2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnegpull22 dneg2 p2db 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xint1 vinp1 vinn1 u1p u1n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db chop chopb
+ dpos1 dneg1 rst vdd 0 integrator1
xint2 vinp2 vinn2 u2p u2n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ dpos2 dneg2 rst vdd 0 integrator2

* loads, each loop's comparator clocked as in the modulator, and the wire on each output
* The comparators' bits steer nothing here. Their input charge changes as they decide and reset,
* so they load the outputs as they do in the modulator. Loop 2's sampling switch is open in
* phase 2, when u1 is read and when it settles, so its capacitor is left out of the load.
xcomparator1 u1p u1n strobe1 p2d rst c1 dposload1 dnegload1 vdd 0 comparator
xcomparator2 u2p u2n p1 p2d rst c2 dposload2 dnegload2 vdd 0 comparator
Cc1 c1 0 100f
Cc2 c2 0 100f
cwire_u1p u1p 0 20f
cwire_u1n u1n 0 20f
cwire_u2p u2p 0 15f
cwire_u2n u2n 0 15f

* Gear integration, to keep trapezoidal ringing at the switch edges out of the readings
* Keep the default tolerances: with trtol=20, or with reltol=2e-3 and trtol=10, the clock generator's
* chop divider toggles at both clock edges.
.options method=gear klu

.control
set num_threads=1
save v(p2) v(rst) v(chop) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(u2p) v(u2n) v(xint2.suma) v(xint2.sumb) v(vdd)

* Limit the step only over the phase 2 of the full-scale DAC step, whose response gives
* tau and slew. Elsewhere the readings are levels held at phase ends.
set nostepsizelimit
stop when time = <<WINDOW_START>>
stop when time = <<WINDOW_END>>
tran <<WINDOW_STEP>> <<STOP>>
unset nostepsizelimit
resume
set nostepsizelimit
resume
wrdata <<OUTPUT>> v(p2) v(rst) v(chop) v(u1p) v(u1n) v(xint1.suma) v(xint1.sumb) v(u2p) v(u2n) v(xint2.suma) v(xint2.sumb) v(vdd)
.endc

.end
