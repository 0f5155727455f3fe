jescascadeadc modulator, fast mode, -0.3 of full scale

.include ../circuits/modulator.spice
.include ../circuits/clockgen.spice
.include ../circuits/bias.spice
.include ../circuits/bootswitch.spice
.include ../circuits/ota.spice
.include ../circuits/integrator1.spice
.include ../circuits/integrator2.spice
.include ../circuits/comparator.spice
.include modulator_body.sp

.param fclk=4.096e6 period={1/fclk} cycles=450 hold=32 xin=-0.3 speedlevel=1

.options method=gear

.control
save v(clk) v(c1) v(c2) v(rst) v(vinp) v(vinn) i(vdd) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
tran 15.2587890625n 109.86328125u
meas tran supply_current avg i(vdd) from=0 to=109.86328125u
echo "$&supply_current" > supply.txt
linearize v(clk) v(c1) v(c2) v(rst) v(vinp) v(vinn) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
wrdata modulator.dat v(clk) v(c1) v(c2) v(rst) v(vinp) v(vinn) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
.endc

.end
