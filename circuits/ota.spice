* Folded cascode OTA
.subckt ota inp inn outp outn vocm cmfb vbp vbpc vbn vbnc p1 p2 p1b p2b vdd vss

* Tail, 8 units
Xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu
Xtail8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source, tail of 8 Iu

* Input pair
Xinp foldn inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ wide and long for gm near weak inversion and low gds
Xinn foldp inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=120 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 $ matches Xinp

* Sinks, 4 units on vbn and 3 on cmfb per side
Xsinkp1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkp2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkp3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkp4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkp5 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink steered by the CMFB
Xsinkp6 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink steered by the CMFB
Xsinkp7 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink steered by the CMFB
Xsinkn1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkn2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkn3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkn4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink on the bias
Xsinkn5 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink steered by the CMFB
Xsinkn6 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink steered by the CMFB
Xsinkn7 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit sink steered by the CMFB

* NMOS cascodes, 6 units per side
* The cascodes run at half the unit current density, which lowers their saturation voltage.
Xncasp1 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasp2 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasp3 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasp4 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasp5 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasp6 outp vbnc foldp vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasn1 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasn2 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasn3 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasn4 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasn5 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density
Xncasn6 outn vbnc foldn vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit cascode at half density

* PMOS cascodes, 6 units, and sources, 3 units per side
Xpcasp1 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasp2 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasp3 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasp4 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasp5 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasp6 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xtopp1 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source
Xtopp2 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source
Xtopp3 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source
Xpcasn1 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasn2 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasn3 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasn4 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasn5 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xpcasn6 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode at half density
Xtopn1 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source
Xtopn2 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source
Xtopn3 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit source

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
