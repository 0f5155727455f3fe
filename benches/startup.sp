Bias start-up from a supply ramp

.include ../circuits/bias.spice

* Bias nets loaded as one first-loop OTA loads them, twice over below
.subckt otaload vbp vbpc vbn vbnc vdd vss
XP vss vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1560 l=2 nf=26 ad=226.2 as=243.6 pd=1571.31 ps=1692.18
XN vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=480 l=2 nf=20 ad=69.6 as=76.56 pd=488.7 ps=537.57
XPC vss vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=20 ad=87 as=95.7 pd=608.7 ps=669.57
XNC vdd vbnc vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.5 nf=20 ad=34.8 as=38.28 pd=248.7 ps=273.57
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
