Loop gain and phase margin of both OTAs
* Written by benches/loop_generator.py: change the generator and run it again, not this deck.

.include ../circuits/bias.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice

Vdd vdd 0 {vdd}

* Bias, precise and fast
Rspeedp speedp 0 1k
Xbiasp speedp vbpp vbpcp vbnp vbncp vocmp vcmip vdd 0 bias
Rspeedf vdd speedf 1k
Xbiasf speedf vbpf vbpcf vbnf vbncf vocmf vcmif vdd 0 bias

* Clocks
* Both modes settle at the fast clock rate, which leaves the settled CMFB
* state unchanged and keeps the transient short. The holding clock ends the
* transient late in phase 1 and the integrating clock late in phase 2, and
* their dc values freeze those phases for op and ac.
Vclkh clksh 0 dc {vdd} pulse(0 {vdd} 10.0000n 0.5n 0.5n 121.0703n 244.1406n)
Rclkh clksh clkh 100
Xclockh clkh vdd p1h p1dh p2h p2dh p1bh p1dbh p2bh p2dbh choph chopbh strobeh vdd 0 clockgen
Vclki clksi 0 dc 0 pulse(0 {vdd} 132.0703n 0.5n 0.5n 121.0703n 244.1406n)
Rclki clksi clki 100
Xclocki clki vdd p1i p1di p2i p2di p1bi p1dbi p2bi p2dbi chopi chopbi strobei vdd 0 clockgen

* CMFB reset, released after 0.5 us
Vrst rsts 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
Rrst rsts rst 100

* Each case breaks its loop at the OTA inputs with a series voltage source
* and a shunt current source on each side (double injection), which keeps the
* DC point and the loading of the input pair. The summing nodes rest on vcmi
* through 1 GOhm, far below the loop's frequencies. Rsp, Rsn and Vh take no
* part in the transient and then hold the CMFB node at its settled offset
* from the output common mode.

* OTA1, integrating phase, precise bias
Xota1 xp1 xn1 op1 on1 vocmp c1 vbpp vbpcp vbnp vbncp p1i p2i p1bi p2bi 0 vdd vdd 0 ota
Vjp1 xp1 yp1 dc 0 ac 1
Vjn1 yn1 xn1 dc 0 ac 1
Ijp1 0 xp1 dc 0 ac 0
Ijn1 xn1 0 dc 0 ac 0
XCip1 on1 yp1 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCin1 op1 yn1 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCsp1 yp1 b1 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCsn1 yn1 b1 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCda1 yp1 yn1 sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
XCdb1 yn1 yp1 sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
Rb1 b1 vocmp 1e9
Rpinp1 yp1 vcmip 1e9
Rpinn1 yn1 vcmip 1e9
* The comparator is a load here, so its clock is held in the state of the phase
Xcmp1 op1 on1 0 vdd 0 d1 dpos1 dneg1 vdd 0 comparator
XRst1 c1 rst vbnp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp1 op1 m1 1e15
Rsn1 on1 m1 1e15
Vh1 m1 c1 dc 0

* OTA1, holding phase, precise bias
Xota2 xp2 xn2 op2 on2 vocmp c2 vbpp vbpcp vbnp vbncp p1h p2h p1bh p2bh 0 vdd vdd 0 ota
Vjp2 xp2 yp2 dc 0 ac 1
Vjn2 yn2 xn2 dc 0 ac 1
Ijp2 0 xp2 dc 0 ac 0
Ijn2 xn2 0 dc 0 ac 0
XCip2 on2 yp2 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCin2 op2 yn2 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCs2p2 op2 vcmip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs2n2 on2 vcmip sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Rpinp2 yp2 vcmip 1e9
Rpinn2 yn2 vcmip 1e9
Xcmp2 op2 on2 vdd 0 0 d2 dpos2 dneg2 vdd 0 comparator
XRst2 c2 rst vbnp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp2 op2 m2 1e15
Rsn2 on2 m2 1e15
Vh2 m2 c2 dc 0

* OTA2, integrating phase, precise bias
Xota3 xp3 xn3 op3 on3 vocmp c3 vbpp vbpcp vbnp vbncp p1i p2i p1bi p2bi vdd 0 ota2
Vjp3 xp3 yp3 dc 0 ac 1
Vjn3 yn3 xn3 dc 0 ac 1
Ijp3 0 xp3 dc 0 ac 0
Ijn3 xn3 0 dc 0 ac 0
XCip3 on3 yp3 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCin3 op3 yn3 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCsp3 yp3 b3 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCsn3 yn3 b3 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCda3 yp3 yn3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCdb3 yn3 yp3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Rb3 b3 vocmp 1e9
Rpinp3 yp3 vcmip 1e9
Rpinn3 yn3 vcmip 1e9
Xcmp3 op3 on3 0 vdd 0 d3 dpos3 dneg3 vdd 0 comparator
XRst3 c3 rst vbnp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp3 op3 m3 1e15
Rsn3 on3 m3 1e15
Vh3 m3 c3 dc 0

* OTA2, holding phase, precise bias
Xota4 xp4 xn4 op4 on4 vocmp c4 vbpp vbpcp vbnp vbncp p1h p2h p1bh p2bh vdd 0 ota2
Vjp4 xp4 yp4 dc 0 ac 1
Vjn4 yn4 xn4 dc 0 ac 1
Ijp4 0 xp4 dc 0 ac 0
Ijn4 xn4 0 dc 0 ac 0
XCip4 on4 yp4 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCin4 op4 yn4 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
Rpinp4 yp4 vcmip 1e9
Rpinn4 yn4 vcmip 1e9
Xcmp4 op4 on4 vdd 0 0 d4 dpos4 dneg4 vdd 0 comparator
XRst4 c4 rst vbnp 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp4 op4 m4 1e15
Rsn4 on4 m4 1e15
Vh4 m4 c4 dc 0

* OTA1, integrating phase, fast bias
Xota5 xp5 xn5 op5 on5 vocmf c5 vbpf vbpcf vbnf vbncf p1i p2i p1bi p2bi 0 vdd vdd 0 ota
Vjp5 xp5 yp5 dc 0 ac 1
Vjn5 yn5 xn5 dc 0 ac 1
Ijp5 0 xp5 dc 0 ac 0
Ijn5 xn5 0 dc 0 ac 0
XCip5 on5 yp5 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCin5 op5 yn5 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCsp5 yp5 b5 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCsn5 yn5 b5 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCda5 yp5 yn5 sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
XCdb5 yn5 yp5 sky130_fd_pr__cap_mim_m3_1 w=17.53 l=17.53
Rb5 b5 vocmf 1e9
Rpinp5 yp5 vcmif 1e9
Rpinn5 yn5 vcmif 1e9
Xcmp5 op5 on5 0 vdd 0 d5 dpos5 dneg5 vdd 0 comparator
XRst5 c5 rst vbnf 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp5 op5 m5 1e15
Rsn5 on5 m5 1e15
Vh5 m5 c5 dc 0

* OTA1, holding phase, fast bias
Xota6 xp6 xn6 op6 on6 vocmf c6 vbpf vbpcf vbnf vbncf p1h p2h p1bh p2bh 0 vdd vdd 0 ota
Vjp6 xp6 yp6 dc 0 ac 1
Vjn6 yn6 xn6 dc 0 ac 1
Ijp6 0 xp6 dc 0 ac 0
Ijn6 xn6 0 dc 0 ac 0
XCip6 on6 yp6 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCin6 op6 yn6 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
XCs2p6 op6 vcmif sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCs2n6 on6 vcmif sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Rpinp6 yp6 vcmif 1e9
Rpinn6 yn6 vcmif 1e9
Xcmp6 op6 on6 vdd 0 0 d6 dpos6 dneg6 vdd 0 comparator
XRst6 c6 rst vbnf 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp6 op6 m6 1e15
Rsn6 on6 m6 1e15
Vh6 m6 c6 dc 0

* OTA2, integrating phase, fast bias
Xota7 xp7 xn7 op7 on7 vocmf c7 vbpf vbpcf vbnf vbncf p1i p2i p1bi p2bi vdd 0 ota2
Vjp7 xp7 yp7 dc 0 ac 1
Vjn7 yn7 xn7 dc 0 ac 1
Ijp7 0 xp7 dc 0 ac 0
Ijn7 xn7 0 dc 0 ac 0
XCip7 on7 yp7 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCin7 op7 yn7 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCsp7 yp7 b7 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCsn7 yn7 b7 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCda7 yp7 yn7 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCdb7 yn7 yp7 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Rb7 b7 vocmf 1e9
Rpinp7 yp7 vcmif 1e9
Rpinn7 yn7 vcmif 1e9
Xcmp7 op7 on7 0 vdd 0 d7 dpos7 dneg7 vdd 0 comparator
XRst7 c7 rst vbnf 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp7 op7 m7 1e15
Rsn7 on7 m7 1e15
Vh7 m7 c7 dc 0

* OTA2, holding phase, fast bias
Xota8 xp8 xn8 op8 on8 vocmf c8 vbpf vbpcf vbnf vbncf p1h p2h p1bh p2bh vdd 0 ota2
Vjp8 xp8 yp8 dc 0 ac 1
Vjn8 yn8 xn8 dc 0 ac 1
Ijp8 0 xp8 dc 0 ac 0
Ijn8 xn8 0 dc 0 ac 0
XCip8 on8 yp8 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
XCin8 op8 yn8 sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21
Rpinp8 yp8 vcmif 1e9
Rpinn8 yn8 vcmif 1e9
Xcmp8 op8 on8 vdd 0 0 d8 dpos8 dneg8 vdd 0 comparator
XRst8 c8 rst vbnf 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rsp8 op8 m8 1e15
Rsn8 on8 m8 1e15
Vh8 m8 c8 dc 0

* Gear integration settles the clocked CMFB transient with half the Newton iterations of
* the trapezoidal rule, and KLU cuts the time of each operating point.
.options method=gear klu

.control
set num_threads=1

* Settle every CMFB with the clocks running
save v(op1) v(on1) v(c1) v(op2) v(on2) v(c2) v(op3) v(on3) v(c3) v(op4) v(on4) v(c4) v(op5) v(on5) v(c5) v(op6) v(on6) v(c6) v(op7) v(on7) v(c7) v(op8) v(on8) v(c8)
set nostepsizelimit
tran 5n 3.037344u
let last = length(time) - 1

* Hold each CMFB at its settled offset from the output common mode
let hold = (v(op1)[last] + v(on1)[last]) / 2 - v(c1)[last]
alter vh1 dc = $&hold
alter rsp1 = 1e9
alter rsn1 = 1e9
let hold = (v(op2)[last] + v(on2)[last]) / 2 - v(c2)[last]
alter vh2 dc = $&hold
alter rsp2 = 1e9
alter rsn2 = 1e9
let hold = (v(op3)[last] + v(on3)[last]) / 2 - v(c3)[last]
alter vh3 dc = $&hold
alter rsp3 = 1e9
alter rsn3 = 1e9
let hold = (v(op4)[last] + v(on4)[last]) / 2 - v(c4)[last]
alter vh4 dc = $&hold
alter rsp4 = 1e9
alter rsn4 = 1e9
let hold = (v(op5)[last] + v(on5)[last]) / 2 - v(c5)[last]
alter vh5 dc = $&hold
alter rsp5 = 1e9
alter rsn5 = 1e9
let hold = (v(op6)[last] + v(on6)[last]) / 2 - v(c6)[last]
alter vh6 dc = $&hold
alter rsp6 = 1e9
alter rsn6 = 1e9
let hold = (v(op7)[last] + v(on7)[last]) / 2 - v(c7)[last]
alter vh7 dc = $&hold
alter rsp7 = 1e9
alter rsn7 = 1e9
let hold = (v(op8)[last] + v(on8)[last]) / 2 - v(c8)[last]
alter vh8 dc = $&hold
alter rsp8 = 1e9
alter rsn8 = 1e9

* Operating point with the phases frozen
save v(op1) v(on1) v(xp1) v(xn1) v(yp1) v(yn1) vjp1#branch vjn1#branch v(op2) v(on2) v(xp2) v(xn2) v(yp2) v(yn2) vjp2#branch vjn2#branch v(op3) v(on3) v(xp3) v(xn3) v(yp3) v(yn3) vjp3#branch vjn3#branch v(op4) v(on4) v(xp4) v(xn4) v(yp4) v(yn4) vjp4#branch vjn4#branch v(op5) v(on5) v(xp5) v(xn5) v(yp5) v(yn5) vjp5#branch vjn5#branch v(op6) v(on6) v(xp6) v(xn6) v(yp6) v(yn6) vjp6#branch vjn6#branch v(op7) v(on7) v(xp7) v(xn7) v(yp7) v(yn7) vjp7#branch vjn7#branch v(op8) v(on8) v(xp8) v(xn8) v(yp8) v(yn8) vjp8#branch vjn8#branch
op
wrdata loop_op.txt v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(op4) v(on4) v(op5) v(on5) v(op6) v(on6) v(op7) v(on7) v(op8) v(on8)

* Inject a differential voltage, then a differential current
ac dec 40 10k 10g
let tv1 = -(v(yp1) - v(yn1)) / (v(xp1) - v(xn1))
let tv2 = -(v(yp2) - v(yn2)) / (v(xp2) - v(xn2))
let tv3 = -(v(yp3) - v(yn3)) / (v(xp3) - v(xn3))
let tv4 = -(v(yp4) - v(yn4)) / (v(xp4) - v(xn4))
let tv5 = -(v(yp5) - v(yn5)) / (v(xp5) - v(xn5))
let tv6 = -(v(yp6) - v(yn6)) / (v(xp6) - v(xn6))
let tv7 = -(v(yp7) - v(yn7)) / (v(xp7) - v(xn7))
let tv8 = -(v(yp8) - v(yn8)) / (v(xp8) - v(xn8))
alter @vjp1[acmag] = 0
alter @vjn1[acmag] = 0
alter @ijp1[acmag] = 1
alter @ijn1[acmag] = 1
alter @vjp2[acmag] = 0
alter @vjn2[acmag] = 0
alter @ijp2[acmag] = 1
alter @ijn2[acmag] = 1
alter @vjp3[acmag] = 0
alter @vjn3[acmag] = 0
alter @ijp3[acmag] = 1
alter @ijn3[acmag] = 1
alter @vjp4[acmag] = 0
alter @vjn4[acmag] = 0
alter @ijp4[acmag] = 1
alter @ijn4[acmag] = 1
alter @vjp5[acmag] = 0
alter @vjn5[acmag] = 0
alter @ijp5[acmag] = 1
alter @ijn5[acmag] = 1
alter @vjp6[acmag] = 0
alter @vjn6[acmag] = 0
alter @ijp6[acmag] = 1
alter @ijn6[acmag] = 1
alter @vjp7[acmag] = 0
alter @vjn7[acmag] = 0
alter @ijp7[acmag] = 1
alter @ijn7[acmag] = 1
alter @vjp8[acmag] = 0
alter @vjn8[acmag] = 0
alter @ijp8[acmag] = 1
alter @ijn8[acmag] = 1
ac dec 40 10k 10g

* Combine both injections into the loop gain
let iy = i(vjp1) + i(vjn1)
let ti = iy / (2 - iy)
let loop = (ac1.tv1 * ti - 1) / (ac1.tv1 + ti + 2)
let re1 = real(loop)
let im1 = imag(loop)
let iy = i(vjp2) + i(vjn2)
let ti = iy / (2 - iy)
let loop = (ac1.tv2 * ti - 1) / (ac1.tv2 + ti + 2)
let re2 = real(loop)
let im2 = imag(loop)
let iy = i(vjp3) + i(vjn3)
let ti = iy / (2 - iy)
let loop = (ac1.tv3 * ti - 1) / (ac1.tv3 + ti + 2)
let re3 = real(loop)
let im3 = imag(loop)
let iy = i(vjp4) + i(vjn4)
let ti = iy / (2 - iy)
let loop = (ac1.tv4 * ti - 1) / (ac1.tv4 + ti + 2)
let re4 = real(loop)
let im4 = imag(loop)
let iy = i(vjp5) + i(vjn5)
let ti = iy / (2 - iy)
let loop = (ac1.tv5 * ti - 1) / (ac1.tv5 + ti + 2)
let re5 = real(loop)
let im5 = imag(loop)
let iy = i(vjp6) + i(vjn6)
let ti = iy / (2 - iy)
let loop = (ac1.tv6 * ti - 1) / (ac1.tv6 + ti + 2)
let re6 = real(loop)
let im6 = imag(loop)
let iy = i(vjp7) + i(vjn7)
let ti = iy / (2 - iy)
let loop = (ac1.tv7 * ti - 1) / (ac1.tv7 + ti + 2)
let re7 = real(loop)
let im7 = imag(loop)
let iy = i(vjp8) + i(vjn8)
let ti = iy / (2 - iy)
let loop = (ac1.tv8 * ti - 1) / (ac1.tv8 + ti + 2)
let re8 = real(loop)
let im8 = imag(loop)
wrdata loop_ac.txt re1 im1 re2 im2 re3 im3 re4 im4 re5 im5 re6 im6 re7 im7 re8 im8
.endc

.end
