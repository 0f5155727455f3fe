* First integrator, gain 0.5
.subckt integrator1 vinp vinn outp outn vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d
+ p1b p1db p2b p2db chop chopb dpos dneg rst vdd vss

* Amplifier
Xamp sumb suma outp outn vocm cmfb vbp vbpc vbn vbnc p1 p2 p1b p2b chop chopb vdd vss ota

* Sampling capacitors, 4 units per side
Xsamplea1 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsamplea2 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsamplea3 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsamplea4 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsampleb1 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsampleb2 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsampleb3 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xsampleb4 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit

* Integrating capacitors, 8 units per side
Xintegratea1 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea2 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea3 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea4 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea5 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea6 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea7 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegratea8 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb1 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb2 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb3 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb4 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb5 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb6 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb7 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit
Xintegrateb8 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ 0.625 pF unit

* DAC capacitors
Xdac1 dac1p dac1n sky130_fd_pr__cap_mim_m3_1 W=17.29 L=17.29 $ Cs/4 less the extracted plate strays, about 3 % of the DAC charge at tt
Xdac2 dac2p dac2n sky130_fd_pr__cap_mim_m3_1 W=17.29 L=17.29 $ Cs/4 less the extracted plate strays, about 3 % of the DAC charge at tt

* Common-mode return capacitors
Xreturna1 returna vss sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ large against the plate strays
Xreturnb1 returnb vss sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53 $ large against the plate strays

* Sample the input
Xinputa vinp bottoma p1d p1db vdd vss bootswitch
Xinputb vinn bottomb p1d p1db vdd vss bootswitch
Xvcmia topa p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small against the sampling time constant at vcmi
Xvcmib topb p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ small against the sampling time constant at vcmi

* Integrate
Xshare bottoma bottomb p2d p2db vdd vss bootswitch
Xsuma topa p2 suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low resistance inside the integrating loop
Xsumb topb p2 sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low resistance inside the integrating loop

* Precharge the DAC
Xrefp1 dac1p p1b vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS passes vrefp, small junction on the plate
Xrefn1 dac1n p1 vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS passes vrefn, small junction on the plate
Xrefp2 dac2n p1b vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS passes vrefp, small junction on the plate
Xrefn2 dac2p p1 vrefn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NMOS passes vrefn, small junction on the plate

* Connect the DAC straight or crossed
Xdpos1p dac1p dpos suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdpos1n dac1n dpos sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdpos2n dac2n dpos suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdpos2p dac2p dpos sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdneg1p dac1p dneg sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdneg1n dac1n dneg suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdneg2n dac2n dneg sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate
Xdneg2p dac2p dneg suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS at vcmi, small junction on the plate

* Return the summing-node common mode to vcmi
* Only plate strays carry common-mode charge in phase 2, so a small capacitor
* charged to vcmi in phase 1 and shared in phase 2 holds the summing nodes there.
Xreturnvcmia returna p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small capacitor, a slow path is enough
Xreturnvcmib returnb p1 vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small capacitor, a slow path is enough
Xreturnsuma returna p2 suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small capacitor, a slow path is enough
Xreturnsumb returnb p2 sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small capacitor, a slow path is enough

* Invert reset
Xresetp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xresetn rstb rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Reset the outputs, summing nodes and common-mode feedback
Xshortn outp rst outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for mid-supply outputs
Xshortp outp rstb outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold for mid-supply outputs
Xcleara suma rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, reset lasts many cycles
Xclearb sumb rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, reset lasts many cycles
* Define cmfb at the operating point only
* The switched-capacitor CMFB runs through reset and holds the outputs at vocm, as it does in operation.
* Its node has no DC path, so a diode-connected PMOS in weak inversion ties it to the shorted outputs:
* it fixes the operating point, and in reset it leaks no more than 3 nA against the switched capacitors' 200 nS.
Xholdn hold rst cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, reset lasts many cycles
Xholdp hold rstb cmfb vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, reset lasts many cycles
Xbleed hold outp outp outp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate and well on source, 1 pA to 3 nA

.ends integrator1
