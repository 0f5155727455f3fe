* three fingers of one device, one flipped, and a device of another length
.subckt cell a b c vss
X0 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=2 l=0.5
X1 c b a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=5 w=2 l=0.5
X2 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=2 ps=6 w=2 l=0.5
X3 a b c vss sky130_fd_pr__nfet_01v8 ad=1 pd=5 as=1 ps=5 w=2 l=1
X4 a c sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a b 1e-15
.ends cell
