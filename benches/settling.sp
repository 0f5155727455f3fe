jescascadeadc first integrator settling after a full-scale DAC step

.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice

* The CMFB settles within about 16 cycles of the operating point, so the DAC stays idle for
* hold + rest cycles. One cycle with d = +1 and no input then takes the output to -0.45 V, where
* full-scale input and d = +1 hold it until d = -1 steps it to +0.45 V in the last cycle.
* The phase 2 of that step lasts stretch, so that the response settles fully within it.
.param period=244.140625n hold=8 rest=8 stretch=1u
.param first={(hold+rest)*period} step={(hold+rest+4)*period}

* supply and references
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.35
Rrefp refp_source vrefp 20
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 20

* clock at 4.096 MHz, phase 1 first, held low through the stretched phase 2 of the step
* The pulse stops high after the cycles before the step, and the series source takes the clock low.
Vclk clk_source clk_stretch pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period} {hold+rest+4})
Vstretch clk_stretch 0 pwl(0 0 {step+period/2} 0 {step+period/2+1n} {-vdd} {step+period/2+stretch} {-vdd} {step+period/2+stretch+1n} 0)
Rclk clk_source clk 50
xclock clk rst p1 p1d p2 p2d p1b p1db p2b p2db chop chopb strobe1 vdd 0 clockgen

* fast bias
Vspeed speed_source 0 {vdd}
Rspeed speed_source speed 1k
xbias speed vbp vbpc vbn vbnc vocm vcmi vdd 0 bias

* reset, released in phase 2
Vrst rst_source 0 pwl(0 {vdd} {(hold-0.25)*period} {vdd} {(hold-0.25)*period+1n} 0)
Rrst rst_source rst 1k

* input, zero until the first DAC cycle, then full scale
Vinp inp_source 0 pwl(0 0.9 {first+0.75*period} 0.9 {first+0.75*period+1n} 1.35)
Rinp inp_source vinp 100
Vinn inn_source 0 pwl(0 0.9 {first+0.75*period} 0.9 {first+0.75*period+1n} 0.45)
Rinn inn_source vinn 100

* decision, changed in phase 1 as the comparator does, with both lines high while the DAC is idle
Vdecision decision_source 0 pwl(0 {vdd} {step+0.25*period} {vdd} {step+0.25*period+1n} 0)
Rdecision decision_source decision 1k
Vdecisionb decisionb_source 0 pwl(0 {vdd} {first+0.25*period} {vdd} {first+0.25*period+1n} 0 {step+0.25*period} 0 {step+0.25*period+1n} {vdd})
Rdecisionb decisionb_source decisionb 1k

* steer the DAC in phase 2, dpos = NOR(decisionb, p2db), dneg = NOR(decision, p2db)
Xposseries1 posmid decisionb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xposseries2 dpos p2db posmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpospull1 dpos decisionb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpospull2 dpos p2db 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnegseries1 negmid decision vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnegseries2 dneg p2db negmid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnegpull1 dneg decision 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnegpull2 dneg p2db 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xint1 vinp vinn u1p u1n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db chop chopb
+ dpos dneg rst vdd 0 integrator1

* next stage, held in reset so that it only samples u1
Rdacidle dacidle 0 1k
xint2 u1p u1n u2p u2n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ dacidle dacidle vdd vdd 0 integrator2

* comparator, clocked as in the modulator
* It resets early in phase 2 and gives its input charge back to u1 during the step.
xcomparator u1p u1n strobe1 p2d rst bit dposload dnegload vdd 0 comparator
Cbit bit 0 100f
cwire_u1p u1p 0 20f
cwire_u1n u1n 0 20f

* Switch copies at their operating levels, each with 10 mV across it.
* Bootstrapped input switch at the top of the input range, clocked like the real one
Vinputlevel inputlevel 0 1.35
Vinputprobe inputout 0 1.34
xinputcopy inputlevel inputout p1d p1db vdd 0 bootswitch

* Bootstrapped bottom-plate short at the input common mode
Vsharelevel sharelevel 0 0.9
Vshareprobe shareout 0 0.89
xsharecopy sharelevel shareout p2d p2db vdd 0 bootswitch

* Summing-node switch at vcmi
Vsumlevel sumlevel 0 0.41
Vsumprobe sumout 0 0.4
Xsumcopy sumlevel vdd sumout 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* DAC precharge switches at the references
Vvrefplevel vrefplevel 0 1.35
Vvrefpprobe vrefpout 0 1.34
Xvrefpcopy vrefpout 0 vrefplevel vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvrefnlevel vrefnlevel 0 0.46
Vvrefnprobe vrefnout 0 0.45
Xvrefncopy vrefnlevel vdd vrefnout 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC switch at vcmi
Vdaclevel daclevel 0 0.41
Vdacprobe dacout 0 0.4
Xdaccopy daclevel vdd dacout 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Common-mode feedback transmission gate at vocm
Vcmfblevel cmfblevel 0 {vdd/2+0.005}
Vcmfbprobe cmfbout 0 {vdd/2-0.005}
Xcmfbcopyn cmfblevel vdd cmfbout 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcmfbcopyp cmfblevel 0 cmfbout vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gear integration, because trapezoidal ringing shows up as false current in the switch probes
.options method=gear klu

.control
save v(p1d) v(p2) v(rst) v(u1p) v(u1n) v(vdd) i(Vinputprobe) i(Vshareprobe) i(Vsumprobe) i(Vvrefpprobe) i(Vvrefnprobe) i(Vdacprobe) i(Vcmfbprobe)

* Limit the step to 0.1 ns only from just before the stretched phase 2 until 300 ns into it.
* Outside that window accuracy alone sets the step, which moved the figure by less than
* 0.01 ns in schematic runs at tt and ss_cold.
set nostepsizelimit
stop when time = 4995n
stop when time = 5300n
tran 0.1n 6.044921875u

* step response
unset nostepsizelimit
resume

* rest of the stretched phase
set nostepsizelimit
resume
wrdata settling.dat v(p2) v(rst) v(u1p) v(u1n) v(vdd)
wrdata switches.dat v(p1d) v(p2) v(vdd) i(Vinputprobe) i(Vshareprobe) i(Vsumprobe) i(Vvrefpprobe) i(Vvrefnprobe) i(Vdacprobe) i(Vcmfbprobe)
.endc

.end
