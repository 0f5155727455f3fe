* Non-overlapping clock generator

* short delay, sets p1 to p1d
.subckt clockgen_delay_short in out vdd vss
Xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
Xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
Xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
Xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
.ends clockgen_delay_short

* long delay, sets the non-overlap gap
.subckt clockgen_delay_long in out vdd vss
Xp1 n1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
Xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
Xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
Xp4 out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel sets the delay
Xn4 out n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel sets the delay
.ends clockgen_delay_long

* two-input NOR
.subckt clockgen_nor a b out vdd vss
Xpa middle a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS
Xpb out b middle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the NMOS
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives one small inverter
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ drives one small inverter
.ends clockgen_nor

* phase driver into 1.5 pF, true and complement outputs
.subckt clockgen_driver in out outb vdd vss

* true output, two stages
Xp1 inb in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out of four
Xn1 inb in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ fan-out of four
Xp2 out inb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.4 ns rise into 1.5 pF at ss_cold
Xn2 out inb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 ns fall into 1.5 pF at ss_cold

* complement output, three stages
Xp3 first in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, keeps the input load low
Xn3 first in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, keeps the input load low
Xp4 second first vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fan-out of four
Xn4 second first vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 $ fan-out of four
Xp5 outb second vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same as the true output
Xn5 outb second vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the true output

.ends clockgen_driver

* transmission gate, on while gn is high
.subckt clockgen_pass a b gn gp vdd vss
Xn a gn b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum, drives one gate
Xp a gp b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives one gate
.ends clockgen_pass

* inverter
.subckt clockgen_inv in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum
.ends clockgen_inv

* chopper driver into about 0.6 pF of switch gates, true output
.subckt clockgen_chop_driver in out vdd vss
Xp1 middle in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of four
Xn1 middle in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fan-out of four
Xp2 out middle vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ edges under 1 ns, a short break at the current-carrying switches
Xn2 out middle vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ edges under 1 ns, a short break at the current-carrying switches
.ends clockgen_chop_driver

.subckt clockgen clk rst p1 p1d p2 p2d p1b p1db p2b p2db chop chopb strobe vdd vss

* buffer the clock input
Xpin clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the clock net
Xnin clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small load on the clock net
Xpbuf clkbuf clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the input inverter
Xnbuf clkbuf clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ matches the input inverter

* phase 1 enable, held off until p2d has fallen
* The feedback is taken from the loaded p2d output, so the gap includes the driver delay whatever the load.
Xwait1 p2d late2 vdd vss clockgen_delay_long
Xgate1 clkb late2 one vdd vss clockgen_nor

* stretch the falling edge of p1d
Xdelay1 one onelate vdd vss clockgen_delay_short
Xor1 one onelate oned_b vdd vss clockgen_nor
Xrestorep1 oned oned_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the NOR output
Xrestoren1 oned oned_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ restores the NOR output

* drive phase 1
Xdrive1 one p1 p1b vdd vss clockgen_driver
Xdrive1d oned p1d p1db vdd vss clockgen_driver

* phase 2 enable, held off until p1d has fallen
Xwait2 p1d late1 vdd vss clockgen_delay_long
Xgate2 clkbuf late1 two vdd vss clockgen_nor

* stretch the falling edge of p2d
Xdelay2 two twolate vdd vss clockgen_delay_short
Xor2 two twolate twod_b vdd vss clockgen_nor
Xrestorep2 twod twod_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the NOR output
Xrestoren2 twod twod_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ restores the NOR output

* drive phase 2
Xdrive2 two p2 p2b vdd vss clockgen_driver
Xdrive2d twod p2d p2db vdd vss clockgen_driver

* chop phase, divide by two as p1d falls
* The first integrator's OTA changes its chopper state in the gap before phase 2, after p1
* has ended loop 2's sampling of u1 and before phase 2 transfers charge. Reset holds the
* master at one and the output low, and the output goes high as reset falls, so every run
* chops in the same order.
* The master is open only while one and onelate are both high, and the slave only while
* oned is low. oned rises with one and falls with onelate, so the two windows stay apart by
* the short delay at both ends: no skew between a clock and its complement can open both
* latches at once and let the state run through twice in one edge.
Xoneinv one oneb vdd vss clockgen_inv
Xlateinv onelate onelateb vdd vss clockgen_inv
Xmasteropen oneb onelateb mopen vdd vss clockgen_nor
Xmasteropeninv mopen mopenb vdd vss clockgen_inv
Xmaster chopnext master mopen mopenb vdd vss clockgen_pass
Xmasternor master rst masterb vdd vss clockgen_nor
Xmasterkeep masterb masterkeep vdd vss clockgen_inv
Xmasterhold masterkeep master mopenb mopen vdd vss clockgen_pass
Xslave masterb slave oned_b oned vdd vss clockgen_pass
Xslavenor slave rst chopstate vdd vss clockgen_nor
Xslavekeep chopstate chopnext vdd vss clockgen_inv
Xslavehold chopnext slave oned oned_b vdd vss clockgen_pass
* estimated wire load of each latch node, about 20 um of metal 1 and its gate and drain
* neighbours; without it ngspice has accepted, in the first step after a clock edge's
* breakpoint that followed a long step, a solution in which both latches had flipped with no clock
cwire_master master vss 2f
cwire_masterb masterb vss 2f
cwire_masterkeep masterkeep vss 2f
cwire_slave slave vss 2f
cwire_chopstate chopstate vss 2f
cwire_chopnext chopnext vss 2f

* drive the chopper switches
Xdrivechop chopstate chop vdd vss clockgen_chop_driver
Xdrivechopb chopnext chopb vdd vss clockgen_chop_driver

* comparator 1 strobe, rising with p1 and falling a long delay into phase 2
* A StrongARM gives back its input pair's channel charge, about 40 fF times u1, when it resets.
* Comparator 1 resets after the chop edge, because a kick still on the summing nodes when the
* chopper swaps OTA1's gates is carried into Ci as a charge in proportion to u1.
Xstrobeinv late2 strobe_b vdd vss clockgen_inv
Xdrivestrobe strobe_b strobe vdd vss clockgen_chop_driver

.ends clockgen
