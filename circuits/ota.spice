* Folded cascode OTA
.subckt ota inp inn outp outn vocm cmfb vbp vbpc vbn vbnc p1 p2 p1b p2b chop chopb vdd vss

* Tail
* Each unit is W=60 L=2 for PMOS and W=24 L=2 for NMOS, one finger in the tail and
* the sinks. Three times the first cut's W/L keeps the units and cascodes in
* saturation at slow MOS with low resistors, and six times its area cuts their
* share of the offset.
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=960 nf=16 ad=139.2 as=156.6 pd=966.96 ps=1087.83 $ 16 Iu, gm for fast-mode settling with the drawn wiring at ss_cold

* Input chopper, straight while chop is low
* It carries no DC current, so its only cost is the pole of its resistance with the pair's gates.
Xgatepp gatep chopb inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as the sum switches, pole far above the loop's crossover
Xgatenn gaten chopb inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches Xgatepp
Xgatepn gatep chop inn vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches Xgatepp
Xgatenp gaten chop inp vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches Xgatepp

* Input pair
Xinp foldn gatep tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ wide and long for gm near weak inversion and low gds
Xinn foldp gaten tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ matches Xinp

* Sinks, 10 units on vbn and 3 on cmfb per side
* The steered sinks keep L=1 at the unit's W/L, so the CMFB node stays near the
* sense capacitors' size. Their fingers are half a unit wide, because an even count
* lets each side be drawn as two halves about a common centroid.
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=240 nf=10 ad=34.8 as=41.76 pd=244.35 ps=293.22 $ 10 Iu, with the 3 steered Iu half the tail and the cascode's 5 Iu
Xsteerp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=36 nf=6 ad=5.22 as=6.96 pd=38.61 ps=51.48 $ 3 Iu
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=240 nf=10 ad=34.8 as=41.76 pd=244.35 ps=293.22 $ 10 Iu, with the 3 steered Iu half the tail and the cascode's 5 Iu
Xsteern foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=36 nf=6 ad=5.22 as=6.96 pd=38.61 ps=51.48 $ 3 Iu

* Folding-node chopper, between the sinks and the NMOS cascodes
* The pair, the sinks and the steered sinks sit between this chopper and the input one,
* so their offset and flicker alternate with chop. It carries the cascode current.
Xfoldpp foldp chopb lowp vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ about 50 Ohm, cascode-height fingers
Xfoldnn foldn chopb lown vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches Xfoldpp
Xfoldpn foldp chop lown vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches Xfoldpp
Xfoldnp foldn chop lowp vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ matches Xfoldpp

* NMOS cascodes
* The cascodes run at half the unit current density, which lowers their saturation voltage.
Xncasp outp vbnc lowp vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=10 ad=17.4 as=20.88 pd=124.35 ps=149.22 $ 5 Iu
Xncasn outn vbnc lown vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=10 ad=17.4 as=20.88 pd=124.35 ps=149.22 $ 5 Iu

* Source chopper, between the PMOS sources and their cascodes
Xtoppp topp chop highp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ its drop comes off the sources' headroom, which sets the fast-mode gain at ss with low resistors
Xtopnn topn chop highn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ matches Xtoppp
Xtoppn topp chopb highn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ matches Xtoppp
Xtopnp topn chopb highp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ matches Xtoppp

* PMOS cascodes and sources
* The sources take half-unit fingers for the same reason as the steered sinks.
Xpcasp outp vbpc highp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=10 ad=43.5 as=52.2 pd=304.35 ps=365.22 $ 5 Iu
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=300 nf=10 ad=43.5 as=52.2 pd=304.35 ps=365.22 $ 5 Iu, the output's slewing current, and no more for gain at slow MOS with low resistors
Xpcasn outn vbpc highn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=300 nf=10 ad=43.5 as=52.2 pd=304.35 ps=365.22 $ 5 Iu
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=300 nf=10 ad=43.5 as=52.2 pd=304.35 ps=365.22 $ 5 Iu, the output's slewing current, and no more for gain at slow MOS with low resistors

* Common-mode sense capacitors
Xsensep outp cmfb sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 $ 200 fF, about the sink gate load
Xsensen outn cmfb sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85

* Switched capacitors
Xswitchedp chargep dischargep sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 $ 100 fF, half the sense capacitor
Xswitchedn chargen dischargen sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

* Charge to vocm and vbn in phase 2, share with the outputs and cmfb in phase 1
* Low-threshold transmission gates keep these switches conducting near mid-supply at the slow cold corner.
Xnvocmp chargep p2 vocm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpvocmp chargep p2b vocm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xnvbnp dischargep p2 vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpvbnp dischargep p2b vbn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xnoutp chargep p1 outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpoutp chargep p1b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xncmfbp dischargep p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpcmfbp dischargep p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xnvocmn chargen p2 vocm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpvocmn chargen p2b vocm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xnvbnn dischargen p2 vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpvbnn dischargen p2b vbn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xnoutn chargen p1 outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpoutn chargen p1b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS
Xncmfbn dischargen p1 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 100 fF to move
Xpcmfbn dischargen p1b cmfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length of the LVT PMOS

.ends ota
