Bias start-up from a supply ramp

.include ../circuits/bias.spice

* Bias nets loaded as one first-loop OTA loads them, twice over below
.subckt otaload vbp vbpc vbn vbnc vdd vss
XP vss vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1680 l=2 nf=28 ad=243.6 as=261 pd=1692.18 ps=1813.05
XN vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=528 l=2 nf=22 ad=76.56 as=83.52 pd=537.57 ps=586.44
XPC vss vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=720 l=0.5 nf=24 ad=104.4 as=113.1 pd=730.44 ps=791.31
XNC vdd vbnc vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=24 ad=41.76 as=45.24 pd=298.44 ps=323.31
.ends otaload

* Supply ramp, 0 to vdd in 10 us
Vdd vdd 0 pwl(0 0 10u {vdd})

* Precise mode
Rsp spp 0 1k
Xbp spp vbpp vbpcp vbnp vbncp vocmp vcmip vdd 0 bias
Xl1p vbpp vbpcp vbnp vbncp vdd 0 otaload
Xl2p vbpp vbpcp vbnp vbncp vdd 0 otaload

* Measure a unit sink under its cascode
Vmp vdd mp 0
Xupc mp vbncp up 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xup up vbnp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Fast mode, speed rising with the supply
Rsf vdd spf 1k
Xbf spf vbpf vbpcf vbnf vbncf vocmf vcmif vdd 0 bias
Xl1f vbpf vbpcf vbnf vbncf vdd 0 otaload
Xl2f vbpf vbpcf vbnf vbncf vdd 0 otaload

* Measure a unit sink under its cascode
Vmf vdd mf 0
Xufc mf vbncf uf 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xuf uf vbnf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

.control
set num_threads=1

* Ramp, settle and write both unit currents
save i(Vmp) i(Vmf)
tran 20n 40u
wrdata startup.txt i(Vmp) i(Vmf)
.endc

.end
