jescascadeadc model block run, noise of both integrators held in phase 2 and in phase 1

.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice

* scripts/model_blocks.py fills in the fields in double angle brackets: the DC paths, the echoed
* readings and the sequence of operating points and .noise runs. Both integrators are the circuits'
* own cells, their phase nodes held at static levels that the sequence alters: phase 2 with d = +1
* in precise and then fast mode, then phase 1.

* supply, references and input
Vdd vdd 0 {vdd}
Vrefp vrefp 0 1.35
Vrefn vrefn 0 0.45
Vinput input 0 0.9 ac 1

* bias
Vspeed speed 0 0
xbias speed vbp vbpc vbn vbnc vocm vcmi vdd 0 bias

* quiet copy of vcmi, set from the operating point
* The ladder's noise is common to both sides, so it leaves the differential outputs, but it would
* read as sampled noise across a single sampling capacitor.
Vquiet quiet 0 0.4

* boosted gate level of a closed bootstrapped switch
* The switches' own clocks are held, so nothing boosts their gates; the DC paths below hold each
* boosted node at the input plus 0.9 vdd, the share of its boost capacitor against the gate node.
Vboosted boosted 0 {0.9+0.9*vdd}

* reference switch and capacitor, whose sampled noise calibrates the check against kT/C
* The switch is narrow, so the pole lies well inside the noise sweep.
Xreferenceswitch quiet vdd referenceplate 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreferencecap referenceplate 0 sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53

* phase nodes, phase 2 first
Vp1 p1 0 0
Vp1d p1d 0 0
Vp2 p2 0 {vdd}
Vp2d p2d 0 {vdd}
Vp1b p1b 0 {vdd}
Vp1db p1db 0 {vdd}
Vp2b p2b 0 0
Vp2db p2db 0 0
Vchop chop 0 0
Vchopb chopb 0 {vdd}
Vdpos dpos 0 {vdd}
Vdneg dneg 0 0
Vrst rst 0 0

xloop1 input input out1p out1n vrefp vrefn quiet vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ chop chopb dpos dneg rst vdd 0 integrator1
xloop2 input input out2p out2n vrefp vrefn quiet vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ dpos dneg rst vdd 0 integrator2

* loads, a comparator and the wire on each output
Xload1p out1p 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xload1n out1n 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xload2p out2p 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xload2n out2n 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3
cwire1p out1p 0 20f
cwire1n out1n 0 20f
cwire2p out2p 0 15f
cwire2n out2n 0 15f

* DC paths that the switched capacitors give in operation
* They are noiseless. Each summing node rests on its output and on ground through a divider of the
* ratio of its capacitors, so the divider holds that ratio at every frequency; each CMFB node sits
* below the output common mode by vocm - vbn, as the switched capacitors hold it.
<<ANCHORS>>

* first guesses only, which let each operating point converge in tens of iterations rather than hundreds
.nodeset v(vbp)={0.41*vdd} v(vbpc)={0.31*vdd} v(vbn)={0.33*vdd} v(vbnc)={0.5*vdd} v(vocm)={0.5*vdd} v(vcmi)={0.22*vdd}
.nodeset v(out1p)={0.5*vdd} v(out1n)={0.5*vdd} v(out2p)={0.5*vdd} v(out2n)={0.5*vdd}
.nodeset v(xloop1.suma)={0.23*vdd} v(xloop1.sumb)={0.23*vdd} v(xloop2.suma)={0.24*vdd} v(xloop2.sumb)={0.24*vdd}
.nodeset v(xloop1.cmfb)={0.33*vdd} v(xloop2.cmfb)={0.33*vdd}

.control
set num_threads=1
<<SEQUENCE>>
.endc

.end
