* Folded cascode OTA, quarter size for the second loop
.subckt ota2 inp inn outp outn vocm cmfb vbp vbpc vbn vbnc p1 p2 p1b p2b vdd vss

* Tail
* The units are those of the first loop's OTA.
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=120 nf=2 ad=17.4 as=34.8 pd=120.9 ps=241.8 $ 2 Iu

* Input pair
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide and long for gm near weak inversion and low gds
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matches Xinp

* Sinks, one unit on vbn and one on cmfb per side
Xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.87 ps=48.87 $ Iu
Xsteerp foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ Iu, the unit's W/L
Xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.87 ps=48.87 $ Iu
Xsteern foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=12 nf=1 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ Iu, the unit's W/L

* NMOS cascodes
* The cascodes run at half the unit current density, which lowers their saturation voltage.
Xncasp outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.87 ps=49.74 $ Iu
Xncasn outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=24 nf=2 ad=3.48 as=6.96 pd=24.87 ps=49.74 $ Iu

* PMOS cascodes and sources
Xpcasp outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=2 ad=8.7 as=17.4 pd=60.87 ps=121.7 $ Iu
Xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.9 ps=120.9 $ Iu
Xpcasn outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60 nf=2 ad=8.7 as=17.4 pd=60.87 ps=121.7 $ Iu
Xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=60 nf=1 ad=17.4 as=17.4 pd=120.9 ps=120.9 $ Iu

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
