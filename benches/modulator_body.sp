* jescascadeadc modulator bench netlist, shared by both modes

.param fullscale=0.9 vcm=0.9

* supply and references
Vdd vdd 0 {vdd}
Vrefp refp_source 0 1.35
Rrefp refp_source vrefp 20
Vrefn refn_source 0 0.45
Rrefn refn_source vrefn 20

* differential DC input through the source's own resistance
Vinp inp_source 0 {vcm + xin*fullscale/2}
Rinp inp_source vinp 100
Vinn inn_source 0 {vcm - xin*fullscale/2}
Rinn inn_source vinn 100

* clock starts high (phase 1), 1 ns edges
Vclk clk_source 0 pulse({vdd} 0 {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 50

* reset for the first hold cycles, released in phase 2 of the last
* 20 cycles settle the common-mode feedback, and the post script refuses a run whose
* common modes still move at the release.
Vrst rst_source 0 pwl(0 {vdd} {(hold-0.25)*period} {vdd} {(hold-0.25)*period+1n} 0)
Rrst rst_source rst 1k
Vspeed speed_source 0 {speedlevel*vdd}
Rspeed speed_source speed 1k

xdut vinp vinn vrefp vrefn clk speed rst c1 c2 vdd 0 modulator

* bitstream pins load
Cc1 c1 0 100f
Cc2 c2 0 100f
