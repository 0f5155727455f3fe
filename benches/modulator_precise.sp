jescascadeadc modulator, precise mode, +0.3 of full scale

.include ../circuits/modulator.spice
.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/ota2.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice
.include modulator_body.sp

.param fclk=1.024e6 period={1/fclk} cycles=408 hold=20 xin=0.3 speedlevel=0

.options method=gear klu

.control
op

* write the operating point for OTA1's headroom check
* OTA2's currents prove the shared bias alive, so each current source of OTA1 conducts once it
* has 50 mV across it. Its nets are named xamp_tail in the extraction and xamp.tail in the
* schematic, and naming a missing vector is an error, so the post script reads them from here.
set filetype=ascii
write operating_point.raw

* check that every OTA branch carries current at t = 0
let branch = vector(11)
let branch[0] = abs(@m.xdut.xint2.xamp.xtail.msky130_fd_pr__pfet_01v8[id])
let branch[1] = abs(@m.xdut.xint2.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[id])
let branch[2] = abs(@m.xdut.xint2.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[id])
let branch[3] = abs(@m.xdut.xint2.xamp.xsinkp.msky130_fd_pr__nfet_01v8[id])
let branch[4] = abs(@m.xdut.xint2.xamp.xsinkn.msky130_fd_pr__nfet_01v8[id])
let branch[5] = abs(@m.xdut.xint2.xamp.xncasp.msky130_fd_pr__nfet_01v8[id])
let branch[6] = abs(@m.xdut.xint2.xamp.xncasn.msky130_fd_pr__nfet_01v8[id])
let branch[7] = abs(@m.xdut.xint2.xamp.xpcasp.msky130_fd_pr__pfet_01v8[id])
let branch[8] = abs(@m.xdut.xint2.xamp.xpcasn.msky130_fd_pr__pfet_01v8[id])
let branch[9] = abs(@m.xdut.xint2.xamp.xtopp.msky130_fd_pr__pfet_01v8[id])
let branch[10] = abs(@m.xdut.xint2.xamp.xtopn.msky130_fd_pr__pfet_01v8[id])
let branch_min_ua = vecmin(branch)*1e6
echo "branch_min_ua = $&branch_min_ua"
if branch_min_ua < 0.5
  echo "Error: an OTA branch carries no current at t = 0"
end

* Run the whole modulator, saving only what the post script reads. The first complete word
* ends 385 samples after the release (sample 405), so the run stops three cycles later.
save v(clk) v(c1) v(c2) v(rst) v(vinp) v(vinn) i(vdd) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmi) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb)
set nostepsizelimit
tran 61.03515625n 398.4375u
meas tran supply_current avg i(vdd) from=0 to=398.4375u
echo "$&supply_current" > supply.txt
linearize v(clk) v(c1) v(c2) v(rst) v(vinp) v(vinn) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmi) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb)
wrdata modulator.dat v(clk) v(c1) v(c2) v(rst) v(vinp) v(vinn) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) v(xdut.vcmi) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb)
.endc

.end
