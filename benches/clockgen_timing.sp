jescascadeadc clock generator timing

.include ../circuits/clockgen.spice

.param fclk=4.096e6 period={1/fclk}
.csparam period={period}

.options method=gear

Vdd vdd 0 {vdd}

* clock through the source's own resistance, 0.5 ns edges
Vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
Rclk clk_source clk 100
cwire_clk clk 0 20f

xdut clk rst p1 p1d p2 p2d p1b p1db p2b p2db chop chopb strobe1 vdd 0 clockgen

* reset released before the first clock edge
Vrst rst_source 0 pwl(0 {vdd} 4n {vdd} 5n 0)
Rrst rst_source rst 1k

* switch gate loads, 1.5 pF a phase and half that on each complement
XCp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp1d p1d 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp2d p2d 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCp1db p1db 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCp2db p2db 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* chopper switch gates, about 0.6 pF each
XCchop chop 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCchopb chopb 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* comparator 1 clock, its tail and precharge gates and the wire, about 60 fF
XCstrobe strobe1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
save v(vdd) v(p1) v(p1d) v(p2) v(p2d) v(p1b) v(p1db) v(p2b) v(p2db) v(chop) v(chopb) v(strobe1)
tran 20p 760n

* set levels from the supply
let half = v(vdd)[0]/2
let low = v(vdd)[0]/10
let high = v(vdd)[0]*9/10

* measure the third cycle, p1 falling after 300 ns and rising after 450 ns
* Every result starts at -1 because a failed meas keeps the value it had.
foreach name gap12 gap21 gap12b gap21b gap21s delay1 delay2 width2 rise1 fall1 rise2 fall2 rise1d fall1d rise2d fall2d rise1b fall1b rise2b fall2b chop1 chop2 chopb1 chopb2 reset1 reset2
  let $name = -1
end
meas tran gap12 trig v(p1d) val=$&half fall=1 td=300n targ v(p2) val=$&half rise=1 td=300n
meas tran gap21 trig v(p2d) val=$&half fall=1 td=450n targ v(p1) val=$&half rise=1 td=450n
meas tran gap12b trig v(p1db) val=$&half rise=1 td=300n targ v(p2b) val=$&half fall=1 td=300n
meas tran gap21b trig v(p2db) val=$&half rise=1 td=450n targ v(p1b) val=$&half fall=1 td=450n
meas tran gap21s trig v(p2d) val=$&half fall=1 td=450n targ v(strobe1) val=$&half rise=1 td=450n
meas tran delay1 trig v(p1) val=$&half fall=1 td=300n targ v(p1d) val=$&half fall=1 td=300n
meas tran delay2 trig v(p2) val=$&half fall=1 td=450n targ v(p2d) val=$&half fall=1 td=450n
meas tran width2 trig v(p2) val=$&half rise=1 td=300n targ v(p2) val=$&half fall=1 td=300n

* place the chop edges against the end of p1 and the start of p2
meas tran chop1 trig v(p1) val=$&half fall=1 td=300n targ v(chop) val=$&half cross=1 td=300n
meas tran chop2 trig v(chop) val=$&half cross=1 td=300n targ v(p2) val=$&half rise=1 td=300n
meas tran chopb1 trig v(p1) val=$&half fall=1 td=300n targ v(chopb) val=$&half cross=1 td=300n
meas tran chopb2 trig v(chopb) val=$&half cross=1 td=300n targ v(p2) val=$&half rise=1 td=300n

* time comparator 1's reset from the chop edge
meas tran reset1 trig v(chop) val=$&half cross=1 td=300n targ v(strobe1) val=$&half fall=1 td=300n
meas tran reset2 trig v(chopb) val=$&half cross=1 td=300n targ v(strobe1) val=$&half fall=1 td=300n

* measure edges from 10 to 90 percent
meas tran rise1 trig v(p1) val=$&low rise=1 td=450n targ v(p1) val=$&high rise=1 td=450n
meas tran fall1 trig v(p1) val=$&high fall=1 td=300n targ v(p1) val=$&low fall=1 td=300n
meas tran rise2 trig v(p2) val=$&low rise=1 td=300n targ v(p2) val=$&high rise=1 td=300n
meas tran fall2 trig v(p2) val=$&high fall=1 td=450n targ v(p2) val=$&low fall=1 td=450n
meas tran rise1d trig v(p1d) val=$&low rise=1 td=450n targ v(p1d) val=$&high rise=1 td=450n
meas tran fall1d trig v(p1d) val=$&high fall=1 td=300n targ v(p1d) val=$&low fall=1 td=300n
meas tran rise2d trig v(p2d) val=$&low rise=1 td=300n targ v(p2d) val=$&high rise=1 td=300n
meas tran fall2d trig v(p2d) val=$&high fall=1 td=450n targ v(p2d) val=$&low fall=1 td=450n
meas tran rise1b trig v(p1b) val=$&low rise=1 td=300n targ v(p1b) val=$&high rise=1 td=300n
meas tran fall1b trig v(p1b) val=$&high fall=1 td=450n targ v(p1b) val=$&low fall=1 td=450n
meas tran rise2b trig v(p2b) val=$&low rise=1 td=450n targ v(p2b) val=$&high rise=1 td=450n
meas tran fall2b trig v(p2b) val=$&high fall=1 td=300n targ v(p2b) val=$&low fall=1 td=300n

* check that every measurement succeeded
let failed = 0
foreach name gap12 gap21 gap12b gap21b gap21s delay1 delay2 width2 rise1 fall1 rise2 fall2 rise1d fall1d rise2d fall2d rise1b fall1b rise2b fall2b chop1 chop2 chopb1 chopb2 reset1 reset2
  if $name = -1
    echo "$name failed"
    let failed = failed + 1
  end
end

* reduce to worst cases
let gap_min = gap12
foreach name gap21 gap12b gap21b gap21s
  if $name < gap_min
    let gap_min = $name
  end
end
let rise_max = rise1
foreach name rise2 rise1d rise2d rise1b rise2b
  if $name > rise_max
    let rise_max = $name
  end
end
let fall_max = fall1
foreach name fall2 fall1d fall2d fall1b fall2b
  if $name > fall_max
    let fall_max = $name
  end
end

* print in ns
if failed = 0
  let gap_min_ns = gap_min*1e9
  let delay_p1_p1d_ns = delay1*1e9
  let delay_p2_p2d_ns = delay2*1e9
  let phase2_loss_ns = (period/2 - width2)*1e9
  let rise_max_ns = rise_max*1e9
  let fall_max_ns = fall_max*1e9
  echo "gap_min_ns = $&gap_min_ns"
  echo "delay_p1_p1d_ns = $&delay_p1_p1d_ns"
  echo "delay_p2_p2d_ns = $&delay_p2_p2d_ns"
  echo "phase2_loss_ns = $&phase2_loss_ns"
  echo "rise_max_ns = $&rise_max_ns"
  echo "fall_max_ns = $&fall_max_ns"
  let chop_after_p1_ns = chop1*1e9
  let chop_before_p2_ns = chop2*1e9
  let chopb_after_p1_ns = chopb1*1e9
  let chopb_before_p2_ns = chopb2*1e9
  echo "chop_after_p1_ns = $&chop_after_p1_ns"
  echo "chop_before_p2_ns = $&chop_before_p2_ns"
  echo "chopb_after_p1_ns = $&chopb_after_p1_ns"
  echo "chopb_before_p2_ns = $&chopb_before_p2_ns"
  let strobe_after_chop = reset1
  if reset2 < reset1
    let strobe_after_chop = reset2
  end
  let strobe_after_chop_ns = strobe_after_chop*1e9
  echo "strobe_after_chop_ns = $&strobe_after_chop_ns"
end

* count the chop phase's edges against p1's falling edges from the first rise of p1 to the
* end: the divider toggles once a cycle, never twice and never not at all. Reset falls while
* the slave is open, so the chop phase's first rise comes with the release and is left out.
meas tran firstp1 when v(p1)=$&half rise=1
let chophigh = v(chop) gt half
let p1high = v(p1) gt half
let points = length(chophigh)
let counted = time[1,points-1] gt firstp1
let chopedge = abs(chophigh[1,points-1] - chophigh[0,points-2]) * counted
let p1fall = abs(p1high[1,points-1] - p1high[0,points-2]) * (1 - p1high[1,points-1]) * counted
let chop_edges = mean(chopedge)*(points-1)
let p1_falls = mean(p1fall)*(points-1)
let chop_edge_errors = abs(chop_edges - p1_falls)
echo "chop_edges = $&chop_edges"
echo "p1_falls = $&p1_falls"
echo "chop_edge_errors = $&chop_edge_errors"
.endc

.end
