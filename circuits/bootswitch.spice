* Bootstrapped NMOS switch

.subckt bootswitch in out clk clkb vdd vss

* main switch
Xmain in gate out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 220 to 300 ohm over 0.45 to 1.35 V for 2.5 pF

* boost capacitor
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about ten times the gate node

* charge while clk is low
* The PMOS bodies are tied to the top plate because it rises above vdd.
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges 200 fF well within half a period
Xground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the top plate down to vdd before the gate discharges

* pull the gate low while clk is low
Xshield gate vdd middle vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ limits the drop across the pull-down to below vdd
Xdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than Xground to limit the drop across Xshield

* connect the capacitor between input and gate while clk is high
Xinput in gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate follows the input within a few ns
Xtop gate control top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate rises in about 0.1 ns

* steer the control gate of Xtop
Xrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a gate to move
Xstart control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a gate to move
Xfollow control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes inputs above vdd - vt to the control gate

.ends bootswitch

* Quarter-size variant for 0.5 pF sampling capacitors

.subckt bootswitch_small in out clk clkb vdd vss

* main switch
Xmain in gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.9 to 1.3 kohm over 0.45 to 1.35 V for 0.5 pF

* boost capacitor
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, about ten times the gate node

* charge while clk is low
* The PMOS bodies are tied to the top plate because it rises above vdd.
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges 100 fF well within half a period
Xground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the top plate down to vdd before the gate discharges

* pull the gate low while clk is low
Xshield gate vdd middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limits the drop across the pull-down to below vdd
Xdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weaker than Xground to limit the drop across Xshield

* connect the capacitor between input and gate while clk is high
Xinput in gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bottom plate follows the input within a few ns
Xtop gate control top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate rises in about 0.1 ns

* steer the control gate of Xtop
Xrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a gate to move
Xstart control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a gate to move
Xfollow control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes inputs above vdd - vt to the control gate

.ends bootswitch_small
