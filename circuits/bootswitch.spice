* Bootstrapped NMOS switch

* Default sizes drive 2.5 pF. For 0.5 pF pass wmain=1 wboost=7 wcharge=1 wground=1 wshield=0.5 wdischarge=0.75 winput=1 wtop=0.5.
.subckt bootswitch in out clk clkb vdd vss wmain=4 wboost=10 wcharge=2 wground=2 wshield=1 wdischarge=1.5 winput=2 wtop=0.5

* main switch
Xmain in gate out vss sky130_fd_pr__nfet_01v8 w={wmain} l=0.15 ad={0.29*wmain} as={0.29*wmain} pd={2*wmain+0.58} ps={2*wmain+0.58} $ 220 to 300 ohm for 2.5 pF, 0.9 to 1.3 kohm at w=1 for 0.5 pF

* boost capacitor
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w={wboost} l={wboost} $ 200 fF (100 fF at 7), about ten times the gate node

* charge while clk is low
* The PMOS bodies are tied to the top plate because it rises above vdd.
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w={wcharge} l=0.15 ad={0.29*wcharge} as={0.29*wcharge} pd={2*wcharge+0.58} ps={2*wcharge+0.58} $ recharges the boost capacitor well within half a period
Xground bottom late vss vss sky130_fd_pr__nfet_01v8 w={wground} l=0.15 ad={0.29*wground} as={0.29*wground} pd={2*wground+0.58} ps={2*wground+0.58} $ narrow, so the bottom plate's fall at turn-off couples less into late

* delay the bottom-plate ground
* Grounding the bottom plate while the gate is still high lets Xinput pull charge from the input to vss,
* so Xground waits one slow inverter after clk falls, by which time the gate has dropped.
Xlatep late clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel slows the rising edge
Xlaten late clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ releases the bottom plate quickly at turn-on

* pull the gate low while clk is low
* The discharge starts while the gate and the top plate are still boosted. A single shield on vdd then
* carries that current with its source near vdd - vt and sees more than 1.98 V, so Xcascode takes its
* gate from the top plate and shares the drop.
Xcascode gate top upper vss sky130_fd_pr__nfet_01v8 w={wshield} l=0.15 ad={0.29*wshield} as={0.29*wshield} pd={2*wshield+0.58} ps={2*wshield+0.58} $ narrow, because it loads the boosted nodes
Xshield upper vdd middle vss sky130_fd_pr__nfet_01v8 w={wshield} l=0.15 ad={0.29*wshield} as={0.29*wshield} pd={2*wshield+0.58} ps={2*wshield+0.58} $ same current as Xcascode
Xdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w={wdischarge} l=0.15 ad={0.29*wdischarge} as={0.29*wdischarge} pd={2*wdischarge+0.58} ps={2*wdischarge+0.58} $ sets the turn-off time, the stack above it takes the voltage

* connect the capacitor between input and gate while clk is high
Xinput in gate bottom vss sky130_fd_pr__nfet_01v8 w={winput} l=0.15 ad={0.29*winput} as={0.29*winput} pd={2*winput+0.58} ps={2*winput+0.58} $ bottom plate follows the input within a few ns
Xtop gate control top top sky130_fd_pr__pfet_01v8 w={wtop} l=0.4 ad={0.29*wtop} as={0.29*wtop} pd={2*wtop+0.58} ps={2*wtop+0.58} $ weak, so the gate rises over 1 to 2 ns and a lagging output can follow it

* steer the control gate of Xtop
Xrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a gate to move
Xstart control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum, only a gate to move
Xfollow control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes inputs above vdd - vt to the control gate

.ends bootswitch
