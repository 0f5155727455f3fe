jescascadeadc model block run, comparator offset and hysteresis

.include ../circuits/comparator.spice

* scripts/model_blocks.py fills in the fields in double angle brackets: the clock period, and the
* differential ramp, which rises from -span to +span and falls back, one level per decision.
.param period=<<PERIOD>> vcm={vdd/2}

Vdd vdd 0 {vdd}

* clk is p1, rising at half a period and then every period
Vclk clk_source 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_source clk 100

* p2d is high inside each low half of clk, with 6 ns gaps
Vp2d p2d_source 0 pulse(0 {vdd} 6n 1n 1n {period/2-13n} {period})
Rp2d p2d_source p2d 100

* reset over the first decision
Vrst rst_source 0 pwl(0 {vdd} {1.25*period} {vdd} {1.25*period+1n} 0)
Rrst rst_source rst 1k

* ramp about vdd/2, one source for both comparators, each through its own resistance
Vinp inp_source 0 pwl(<<RAMPP>>)
Vinn inn_source 0 pwl(<<RAMPN>>)
Rinp1 inp_source inp1 1k
Rinn1 inn_source inn1 1k
Rinp2 inp_source inp2 1k
Rinn2 inn_source inn2 1k

* comparators of loop 1 and loop 2, each with its own mismatch
xcomparator1 inp1 inn1 clk p2d rst d1 dpos1 dneg1 vdd 0 comparator
xcomparator2 inp2 inn2 clk p2d rst d2 dpos2 dneg2 vdd 0 comparator

* bitstream pin loads
Xload1 d1 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xload2 d2 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.options method=gear

.control
set num_threads=1
save v(clk) v(d1) v(d2) v(vdd)
set nostepsizelimit
tran <<STEP>> <<STOP>>
wrdata <<OUTPUT>> v(clk) v(d1) v(d2) v(vdd)
.endc

.end
