* Folded cascode OTA, quarter size for the second loop
.subckt ota2 inp inn outp outn vocm cmfb vbp vbpc vbn vbnc p1 p2 p1b p2b vdd vss

* Tail
* The units are those of the first loop's OTA.
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=240 nf=4 ad=34.8 as=52.2 pd=241.16 ps=361.74 $ 4 Iu

* Input pair
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ wide and long for gm near weak inversion and low gds
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=60 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ matches Xinp

* Sinks, two units on vbn and two on cmfb per side
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ 2 Iu
Xsteerp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 Iu, the unit's W/L
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=48 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16 $ 2 Iu
Xsteern foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 Iu, the unit's W/L

* NMOS cascodes
* The cascodes run at half the unit current density, which lowers their saturation voltage.
Xncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 2 Iu
Xncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 2 Iu

* PMOS cascodes and sources
Xpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ 2 Iu
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=120 nf=2 ad=17.4 as=34.8 pd=120.58 ps=241.16 $ 2 Iu
Xpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ 2 Iu
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=120 nf=2 ad=17.4 as=34.8 pd=120.58 ps=241.16 $ 2 Iu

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

.ends ota2
