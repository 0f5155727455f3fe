jescascadeadc comparator decision time

.include ../circuits/comparator.spice

.param fclk=4.096e6 period={1/fclk} step=1m vcm={vdd/2}
.csparam period={period}

.options method=gear

Vdd vdd 0 {vdd}

* clk is p1: low first, rising at half a period and then every period
Vclk clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 100

* p2d is high inside each low half of clk, with 6 ns gaps
Vp2d p2d_source 0 pulse(0 {vdd} 6n 1n 1n {period/2-13n} {period})
Rp2d p2d_source p2d 100

* input steps of +-1 mV around vdd/2, changed in phase 2 before each decision
* The signs are + + - + - + for the decisions at 0.5, 1.5, ... 5.5 periods.
Vinp inp_source 0 pwl(0 {vcm+step/2} {2.0*period} {vcm+step/2} {2.0*period+1n} {vcm-step/2}
+ {3.0*period} {vcm-step/2} {3.0*period+1n} {vcm+step/2} {4.0*period} {vcm+step/2} {4.0*period+1n} {vcm-step/2}
+ {5.0*period} {vcm-step/2} {5.0*period+1n} {vcm+step/2})
Rinp inp_source inp 1k
Vinn inn_source 0 pwl(0 {vcm-step/2} {2.0*period} {vcm-step/2} {2.0*period+1n} {vcm+step/2}
+ {3.0*period} {vcm+step/2} {3.0*period+1n} {vcm-step/2} {4.0*period} {vcm-step/2} {4.0*period+1n} {vcm+step/2}
+ {5.0*period} {vcm+step/2} {5.0*period+1n} {vcm-step/2})
Rinn inn_source inn 1k

* rst over the first decision, then again from 70 ns after the last one
* The first decision, taken under rst with a positive input, also warms up the dynamic nodes.
Vrst rst_source 0 pwl(0 {vdd} {1.25*period} {vdd} {1.25*period+1n} 0 {5.5*period+70n} 0 {5.5*period+71n} {vdd})
Rrst rst_source rst 1k

xdut inp inn clk p2d rst d dpos dneg vdd 0 comparator

* next stage: four DAC switches of 10 um on each steering line, the bitstream pin
XSpos1 sumpa dpos refa 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSpos2 sumpb dpos refb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSpos3 sumpc dpos refc 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSpos4 sumpd dpos refd 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSneg1 sumpa dneg refb 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSneg2 sumpb dneg refa 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSneg3 sumpc dneg refd 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSneg4 sumpd dneg refc 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vsum sumpa 0 0.4
Rsumb sumpb sumpa 1k
Rsumc sumpc sumpa 1k
Rsumd sumpd sumpa 1k
Rrefa refa sumpa 10k
Rrefb refb sumpa 10k
Rrefc refc sumpa 10k
Rrefd refd sumpa 10k
XCd d 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.control
save v(vdd) v(clk) v(d) v(dpos) v(dneg) v(rst)
tran 50p 1710n

let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*9/10

* time each decision from clk rising to d crossing half supply
* Every result starts at -1 because a failed meas keeps the value it had.
foreach name decide0 decide1 decide2 decide3 decide4 held level0 level1 level2 level3 level4 level5 pos2 neg2 neg3
  let $name = -1
end
let start0 = 1.5*period - 5n
let start1 = 2.5*period - 5n
let start2 = 3.5*period - 5n
let start3 = 4.5*period - 5n
let start4 = 5.5*period - 5n
meas tran decide0 trig v(clk) val=$&half rise=1 td=$&start0 targ v(d) val=$&half rise=1 td=$&start0
meas tran decide1 trig v(clk) val=$&half rise=1 td=$&start1 targ v(d) val=$&half fall=1 td=$&start1
meas tran decide2 trig v(clk) val=$&half rise=1 td=$&start2 targ v(d) val=$&half rise=1 td=$&start2
meas tran decide3 trig v(clk) val=$&half rise=1 td=$&start3 targ v(d) val=$&half fall=1 td=$&start3
meas tran decide4 trig v(clk) val=$&half rise=1 td=$&start4 targ v(d) val=$&half rise=1 td=$&start4

* sample d 55 ns after each decision, the first and last under rst
let atheld = 0.5*period + 55n
let at0 = 1.5*period + 55n
let at1 = 2.5*period + 55n
let at2 = 3.5*period + 55n
let at3 = 4.5*period + 55n
let at4 = 5.5*period + 55n
let at5 = 6.5*period + 55n
meas tran held find v(d) at=$&atheld
meas tran level0 find v(d) at=$&at0
meas tran level1 find v(d) at=$&at1
meas tran level2 find v(d) at=$&at2
meas tran level3 find v(d) at=$&at3
meas tran level4 find v(d) at=$&at4
meas tran level5 find v(d) at=$&at5

* sample the steering lines in the phase 2 after decisions 2 and 3
let mid2 = 4.0*period + 60n
let mid3 = 5.0*period + 60n
meas tran pos2 find v(dpos) at=$&mid2
meas tran neg2 find v(dneg) at=$&mid2
meas tran neg3 find v(dneg) at=$&mid3

* check that every measurement succeeded
let failed = 0
foreach name decide0 decide1 decide2 decide3 decide4 held level0 level1 level2 level3 level4 level5 pos2 neg2 neg3
  if $name = -1
    echo "$name failed"
    let failed = failed + 1
  end
end

* count decisions that follow the input sign
let correct = 0
if level0 > high
  let correct = correct + 1
end
if level1 < low
  let correct = correct + 1
end
if level2 > high
  let correct = correct + 1
end
if level3 < low
  let correct = correct + 1
end
if level4 > high
  let correct = correct + 1
end

* d must stay low under rst, the steering lines must follow d
let rst_low = 0
if level5 < low & held < low
  let rst_low = 1
end
let steering = 0
if pos2 > high & neg2 < low & neg3 > high
  let steering = 1
end

let worst = decide0
foreach name decide1 decide2 decide3 decide4
  if $name > worst
    let worst = $name
  end
end

if failed = 0
  let decide_ns = worst*1e9
  echo "decide_ns = $&decide_ns"
  echo "correct_sign_count = $&correct"
  echo "rst_forces_low = $&rst_low"
  echo "steering_ok = $&steering"
end
.endc

.end
