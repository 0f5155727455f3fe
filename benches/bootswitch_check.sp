jescascadeadc bootstrapped switch on-resistance and hold

.include ../circuits/bootswitch.spice
.include ../circuits/clockgen.spice

.param fclk=4.096e6 period={1/fclk} probe=10m

.options method=gear

Vdd vdd 0 {vdd}

* clock through the source's own resistance, p1d and p1db drive the switches
Vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
Rclk clk_source clk 100
cwire_clk clk 0 20f
xclock clk rst p1 p1d p2 p2d p1b p1db p2b p2db chop chopb strobe1 vdd 0 clockgen

* reset released before the first clock edge
Vrst rst_source 0 pwl(0 {vdd} 4n {vdd} 5n 0)
Rrst rst_source rst 1k
XCp1 p1 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp1d p1d 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp2 p2 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp2d p2d 0 sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCp1b p1b 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCp1db p1db 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCp2b p2b 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
XCp2db p2db 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* on-resistance at 0.45, 0.9 and 1.35 V, 10 mV across each switch
Vlow low_source 0 0.45
Rlow low_source low 10
Vlowout lowout_source 0 {0.45+probe}
Rlowout lowout_source lowout 10
xlow low lowout p1d p1db vdd 0 bootswitch
Vmid mid_source 0 0.9
Rmid mid_source mid 10
Vmidout midout_source 0 {0.9+probe}
Rmidout midout_source midout 10
xmid mid midout p1d p1db vdd 0 bootswitch
Vhigh high_source 0 1.35
Rhigh high_source high 10
Vhighout highout_source 0 {1.35+probe}
Rhighout highout_source highout 10
xhigh high highout p1d p1db vdd 0 bootswitch
Vsmall small_source 0 1.35
Rsmall small_source small 10
Vsmallout smallout_source 0 {1.35+probe}
Rsmallout smallout_source smallout 10
xsmall small smallout p1d p1db vdd 0 bootswitch wmain=1 wboost=7 wcharge=1 wground=1 wshield=0.5 wdischarge=0.75 winput=1 wtop=0.5

* hold: sample 1.35 V onto 2.5 pF, then swing the input over the whole range
* p1d is high from 10 to 133 ns and from 254 to 377 ns, so the swing falls in the hold from 377 to 498 ns.
Vswing swing_source 0 pwl(0 0.45 200n 0.45 220n 1.35 382n 1.35 400n 0.45 430n 1.35 460n 0.45 500n 0.45)
Rswing swing_source swing 100
xhold swing held p1d p1db vdd 0 bootswitch
XCheld held 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.control
save v(vdd) v(p1d) v(p1db) v(low) v(lowout) v(mid) v(midout) v(high) v(highout) v(small) v(smallout) v(swing) v(held)
+ i(Vlowout) i(Vmidout) i(Vhighout) i(Vsmallout)
+ v(xlow.gate) v(xlow.top) v(xlow.bottom) v(xlow.control) v(xlow.upper) v(xlow.middle) v(xlow.late)
+ v(xmid.gate) v(xmid.top) v(xmid.bottom) v(xmid.control) v(xmid.upper) v(xmid.middle) v(xmid.late)
+ v(xhigh.gate) v(xhigh.top) v(xhigh.bottom) v(xhigh.control) v(xhigh.upper) v(xhigh.middle) v(xhigh.late)
+ v(xsmall.gate) v(xsmall.top) v(xsmall.bottom) v(xsmall.control) v(xsmall.upper) v(xsmall.middle) v(xsmall.late)
+ v(xhold.gate) v(xhold.top) v(xhold.bottom) v(xhold.control) v(xhold.upper) v(xhold.middle) v(xhold.late)
tran 20p 500n

* average over the middle of the second p1d pulse
let from = 300n
let to = 360n
foreach name ilow imid ihigh ismall dlow dmid dhigh dsmall drive heldstart heldmax heldmin offlow offhigh
  let $name = -1
end
let vlow = v(lowout) - v(low)
let vmid = v(midout) - v(mid)
let vhigh = v(highout) - v(high)
let vsmall = v(smallout) - v(small)
let vdrive = v(xhigh.gate) - v(high)
meas tran ilow avg i(Vlowout) from=$&from to=$&to
meas tran imid avg i(Vmidout) from=$&from to=$&to
meas tran ihigh avg i(Vhighout) from=$&from to=$&to
meas tran ismall avg i(Vsmallout) from=$&from to=$&to
meas tran dlow avg vlow from=$&from to=$&to
meas tran dmid avg vmid from=$&from to=$&to
meas tran dhigh avg vhigh from=$&from to=$&to
meas tran dsmall avg vsmall from=$&from to=$&to
meas tran drive avg vdrive from=$&from to=$&to

* held value and its spread over the hold
meas tran heldstart find v(held) at=382n
meas tran heldmax max v(held) from=382n to=495n
meas tran heldmin min v(held) from=382n to=495n

* turn-off from p1d falling to the gate dropping below the input
let half = v(vdd)[0]/2
let belowlow = v(xlow.gate) - v(low)
let belowhigh = v(xhigh.gate) - v(high)
meas tran offlow trig v(p1d) val=$&half fall=1 td=300n targ belowlow val=0 fall=1 td=300n
meas tran offhigh trig v(p1d) val=$&half fall=1 td=300n targ belowhigh val=0 fall=1 td=300n

* widest voltage across any two terminals of any device, over every switch
* A variable name would swallow the dot of an inner net, so the net names are held in variables of their own.
set gatenet = .gate
set topnet = .top
set bottomnet = .bottom
set controlnet = .control
set uppernet = .upper
set middlenet = .middle
set latenet = .late
let window = (time ge 100n) & (time le 495n)
let supply = v(vdd)
let ground = 0*v(vdd)
let clock = v(p1d)
let clockb = v(p1db)
let device_max = -1
let switch_index = 0
foreach switch xlow xmid xhigh xsmall xhold
  let input = v(low)
  let output = v(lowout)
  if switch_index = 1
    let input = v(mid)
    let output = v(midout)
  end
  if switch_index = 2
    let input = v(high)
    let output = v(highout)
  end
  if switch_index = 3
    let input = v(small)
    let output = v(smallout)
  end
  if switch_index = 4
    let input = v(swing)
    let output = v(held)
  end
  let gate = v($switch$gatenet)
  let top = v($switch$topnet)
  let bottom = v($switch$bottomnet)
  let control = v($switch$controlnet)
  let upper = v($switch$uppernet)
  let middle = v($switch$middlenet)
  let late = v($switch$latenet)
  let switch_max = -1
  set switch_pair = none
  foreach pair input-gate gate-output input-output supply-gate gate-top supply-top bottom-late late-ground bottom-ground late-clock clock-supply late-supply clock-ground gate-upper top-upper upper-supply supply-middle upper-middle middle-clockb clockb-ground middle-ground gate-bottom input-bottom gate-control control-top control-clock control-supply clock-bottom control-bottom
    let across = vecmax(abs($pair)*window)
    if across > switch_max
      let switch_max = across
      set switch_pair = $pair
    end
  end
  echo "widest: $switch $switch_pair $&switch_max V"
  if switch_max > device_max
    let device_max = switch_max
  end
  let switch_index = switch_index + 1
end

let failed = 0
if device_max < 0
  echo "device_max failed"
  let failed = failed + 1
end
foreach name ilow imid ihigh ismall dlow dmid dhigh dsmall drive heldstart heldmax heldmin offlow offhigh
  if $name = -1
    echo "$name failed"
    let failed = failed + 1
  end
end

* the probe current flows into each source, so it is negative while the switch conducts
if failed = 0
  if ilow < 0 & imid < 0 & ihigh < 0 & ismall < 0
    let ron_low_ohm = -dlow/ilow
    let ron_mid_ohm = -dmid/imid
    let ron_high_ohm = -dhigh/ihigh
    let ron_small_high_ohm = -dsmall/ismall
    let hold_change_uv = (heldmax - heldmin)*1e6
    let turnoff = offlow
    if offhigh > turnoff
      let turnoff = offhigh
    end
    let turnoff_ns = turnoff*1e9
    echo "ron_low_ohm = $&ron_low_ohm"
    echo "ron_mid_ohm = $&ron_mid_ohm"
    echo "ron_high_ohm = $&ron_high_ohm"
    echo "ron_small_high_ohm = $&ron_small_high_ohm"
    echo "gate_drive_high_v = $&drive"
    echo "held_v = $&heldstart"
    echo "hold_change_uv = $&hold_change_uv"
    echo "turnoff_ns = $&turnoff_ns"
    echo "device_max_v = $&device_max"
  end
end
.endc

.end
