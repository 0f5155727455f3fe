jescascadeadc model block run, noise of the integrating phase and of the sampling networks

.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice

Vdd vdd 0 {vdd}
Vboost boost 0 {0.9+vdd}
Vcommon common 0 0.9 ac 1
Vrefp vrefp 0 1.35 ac 1
Vrefn vrefn 0 0.45

* bias in both modes
Vspeedprecise speedprecise 0 0
Vspeedfast speedfast 0 {vdd}
xbiasprecise speedprecise vbpprecise vbpcprecise vbnprecise vbncprecise vocmprecise vcmiprecise vdd 0 bias
xbiasfast speedfast vbpfast vbpcfast vbnfast vbncfast vocmfast vcmifast vdd 0 bias

* integrating phase of loop1, d = +1
.subckt phase2loop1 bottom outp outn cms cmfb boost vocm vbp vbpc vbn vbnc vdd vss
Xamp sumb suma outp outn vocm cmfb vbp vbpc vbn vbnc vss vdd vdd vss vss vdd vdd vss ota
Xsamplea1 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsamplea2 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsamplea3 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsamplea4 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsampleb1 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsampleb2 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsampleb3 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xsampleb4 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xshare bottoma boost bottomb vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsuma topa vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
Xsumb topb vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
Xdac1 dac1p dac1n sky130_fd_pr__cap_mim_m3_1 W=17.14 L=17.14
Xdac2 dac2p dac2n sky130_fd_pr__cap_mim_m3_1 W=17.14 L=17.14
Xdpos1p dac1p vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpos1n dac1n vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpos2n dac2n vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdpos2p dac2p vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdneg1p dac1p vss sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdneg1n dac1n vss suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdneg2n dac2n vss sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdneg2p dac2p vss suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xreturna returna vss sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xreturnb returnb vss sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xreturnsuma returna vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreturnsumb returnb vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xintegratea1 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea2 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea3 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea4 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea5 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea6 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea7 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegratea8 suma outp sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb1 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb2 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb3 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb4 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb5 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb6 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb7 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xintegrateb8 sumb outn sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xcomparatorp outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcomparatorn outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
cwirep outp vss 20f
cwiren outn vss 20f

* DC paths that the switched capacitors give in operation, noiseless and open above a few hertz
* The summing nodes sit at 4/9 of the outputs, as vcmi does of vocm on the bias ladder.
Rbottom bottoma bottom 1e9 noisy=0
Rfeedbacka outp suma 5e9 noisy=0
Rgrounda suma vss 4e9 noisy=0
Rfeedbackb outn sumb 5e9 noisy=0
Rgroundb sumb vss 4e9 noisy=0
Rsensep outp cms 1e9 noisy=0
Rsensen outn cms 1e9 noisy=0
.ends phase2loop1


* integrating phase of loop2, d = +1
.subckt phase2loop2 bottom outp outn cms cmfb boost vocm vbp vbpc vbn vbnc vdd vss
Xamp sumb suma outp outn vocm cmfb vbp vbpc vbn vbnc vss vdd vdd vss vss vdd vdd vss ota2
Xsamplea1 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsamplea2 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsamplea3 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsamplea4 topa bottoma sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsampleb1 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsampleb2 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsampleb3 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xsampleb4 topb bottomb sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xshare bottoma boost bottomb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsuma topa vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsumb topb vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdac1 dac1p dac1n sky130_fd_pr__cap_mim_m3_1 W=10.89 L=10.89
Xdac2 dac2p dac2n sky130_fd_pr__cap_mim_m3_1 W=10.89 L=10.89
Xdpos1p dac1p vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpos1n dac1n vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpos2n dac2n vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdpos2p dac2p vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdneg1p dac1p vss sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdneg1n dac1n vss suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdneg2n dac2n vss sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdneg2p dac2p vss suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreturna returna vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xreturnb returnb vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xreturnsuma returna vdd suma vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xreturnsumb returnb vdd sumb vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xintegratea1 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea2 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea3 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea4 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea5 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea6 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea7 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea8 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea9 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegratea10 suma outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb1 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb2 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb3 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb4 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb5 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb6 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb7 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb8 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb9 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xintegrateb10 sumb outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
Xcomparatorp outp vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xcomparatorn outn vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
cwirep outp vss 20f
cwiren outn vss 20f

* DC paths that the switched capacitors give in operation, noiseless and open above a few hertz
* The summing nodes sit at 4/9 of the outputs, as vcmi does of vocm on the bias ladder.
Rbottom bottoma bottom 1e9 noisy=0
Rfeedbacka outp suma 5e9 noisy=0
Rgrounda suma vss 4e9 noisy=0
Rfeedbackb outn sumb 5e9 noisy=0
Rgroundb sumb vss 4e9 noisy=0
Rsensep outp cms 1e9 noisy=0
Rsensen outn cms 1e9 noisy=0
.ends phase2loop2

* both loops in both modes
* The CMFB node sits below the output common mode by vocm - vbn, as the switched capacitors hold it;
* the shifts are set from the operating point before the noise runs.
xloop1precise common out1precisep out1precisen cms1precise cmfb1precise boost vocmprecise vbpprecise vbpcprecise vbnprecise vbncprecise vdd 0 phase2loop1
Vshift1precise cms1precise cmfb1precise 0
xloop1fast common out1fastp out1fastn cms1fast cmfb1fast boost vocmfast vbpfast vbpcfast vbnfast vbncfast vdd 0 phase2loop1
Vshift1fast cms1fast cmfb1fast 0
xloop2precise common out2precisep out2precisen cms2precise cmfb2precise boost vocmprecise vbpprecise vbpcprecise vbnprecise vbncprecise vdd 0 phase2loop2
Vshift2precise cms2precise cmfb2precise 0
xloop2fast common out2fastp out2fastn cms2fast cmfb2fast boost vocmfast vbpfast vbpcfast vbnfast vbncfast vdd 0 phase2loop2
Vshift2fast cms2fast cmfb2fast 0

* phase-1 sampling networks, one side of the input and one DAC capacitor of each loop
* vcmi comes from a quiet source here, because its ladder noise is common to both sides.
Vcmiquiet vcmiquiet 0 0.4
Vsample1 sample1in 0 0.9 ac 1
Xinputswitch1 sample1in boost bottom1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinput11 bottom1 top1 sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xinput12 bottom1 top1 sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xinput13 bottom1 top1 sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xinput14 bottom1 top1 sky130_fd_pr__cap_mim_m3_1 W=17.53 L=17.53
Xtopswitch1 top1 vdd vcmiquiet 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrefpswitch1 plate1p 0 vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdacunit1 plate1p plate1n sky130_fd_pr__cap_mim_m3_1 W=17.14 L=17.14
Xrefnswitch1 plate1n vdd vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsample2 sample2in 0 0.9 ac 1
Xinputswitch2 sample2in boost bottom2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinput21 bottom2 top2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
Xinput22 bottom2 top2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
Xinput23 bottom2 top2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
Xinput24 bottom2 top2 sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
Xtopswitch2 top2 vdd vcmiquiet 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefpswitch2 plate2p 0 vrefp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdacunit2 plate2p plate2n sky130_fd_pr__cap_mim_m3_1 W=7.76 L=7.76
Xrefnswitch2 plate2n vdd vrefn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let shift = v(vocmprecise) - v(vbnprecise)
alter vshift1precise dc = $&shift
alter vshift2precise dc = $&shift
let shift = v(vocmfast) - v(vbnfast)
alter vshift1fast dc = $&shift
alter vshift2fast dc = $&shift
op
<<PRINTS>>
<<NOISE>>
.endc

.end
