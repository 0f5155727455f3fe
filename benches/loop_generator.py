"""Writes benches/loop.sp, the phase-margin deck, one block of lines for each of its eight cases."""

import sys
from pathlib import Path

OTA2 = sys.argv[1] if len(sys.argv) > 1 else "ota2"
OUT = sys.argv[2] if len(sys.argv) > 2 else str(Path(__file__).resolve().parent / "loop.sp")

PERIOD = 1 / 4.096e6
DELAY = 10e-9
# After 12 cycles each CMFB offset is still about 30 mV from its 24-cycle value at ff. With Gear
# integration this moved the phase margins by 0.025 degree at ff and 0.07 degree at tt (schematic).
CYCLES = 12
TSTOP = CYCLES * PERIOD + DELAY + 0.4 * PERIOD


def mim(value):
    side = (value / 2e-15) ** 0.5 - 0.15
    return f"w={side:.2f} l={side:.2f}"


CASES = []
for mode, tag in (("precise", "p"), ("fast", "f")):
    for stage in (1, 2):
        for phase in ("integrating", "holding"):
            CASES.append((mode, tag, stage, phase))

lines = []
add = lines.append
add("Loop gain and phase margin of both OTAs")
add("* Written by benches/loop_generator.py: change the generator and run it again, not this deck.")
add("")
add(".include ../circuits/bias.spice")
add(".include ../circuits/ota.spice")
if OTA2 != "ota":
    add(f".include ../circuits/{OTA2}.spice")
add(".include ../circuits/clockgen.spice")
add(".include ../circuits/comparator.spice")
add("")
add("Vdd vdd 0 {vdd}")
add("")
add("* Bias, precise and fast")
add("Rspeedp speedp 0 1k")
add("Xbiasp speedp vbpp vbpcp vbnp vbncp vocmp vcmip vdd 0 bias")
add("Rspeedf vdd speedf 1k")
add("Xbiasf speedf vbpf vbpcf vbnf vbncf vocmf vcmif vdd 0 bias")
add("")
add("* Clocks")
add("* Both modes settle at the fast clock rate, which leaves the settled CMFB")
add("* state unchanged and keeps the transient short. The holding clock ends the")
add("* transient late in phase 1 and the integrating clock late in phase 2, and")
add("* their dc values freeze those phases for op and ac.")
for kind, dc, delay in (("h", "{vdd}", DELAY), ("i", "0", DELAY + PERIOD / 2)):
    width = PERIOD / 2 - 1e-9
    add(f"Vclk{kind} clks{kind} 0 dc {dc} pulse(0 {{vdd}} {delay * 1e9:.4f}n 0.5n 0.5n {width * 1e9:.4f}n {PERIOD * 1e9:.4f}n)")
    add(f"Rclk{kind} clks{kind} clk{kind} 100")
    add(f"Xclock{kind} clk{kind} vdd p1{kind} p1d{kind} p2{kind} p2d{kind} p1b{kind} p1db{kind} p2b{kind} p2db{kind} chop{kind} chopb{kind} strobe{kind} vdd 0 clockgen")
add("")
add("* CMFB reset, released after 0.5 us")
add("Vrst rsts 0 dc 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)")
add("Rrst rsts rst 100")
add("")

add("* Each case breaks its loop at the OTA inputs with a series voltage source")
add("* and a shunt current source on each side (double injection), which keeps the")
add("* DC point and the loading of the input pair. The summing nodes rest on vcmi")
add("* through 1 GOhm, far below the loop's frequencies. Rsp, Rsn and Vh take no")
add("* part in the transient and then hold the CMFB node at its settled offset")
add("* from the output common mode.")
add("")
for index, (mode, tag, stage, phase) in enumerate(CASES, 1):
    k = index
    dom = "h" if phase == "holding" else "i"
    cell = "ota" if stage == 1 else OTA2
    add(f"* OTA{stage}, {phase} phase, {mode} bias")
    # Reset holds the chop phase low, and OTA1 is measured with its choppers straight
    chop = " 0 vdd" if cell == "ota" else ""
    add(f"Xota{k} xp{k} xn{k} op{k} on{k} vocm{tag} c{k} vbp{tag} vbpc{tag} vbn{tag} vbnc{tag} p1{dom} p2{dom} p1b{dom} p2b{dom}{chop} vdd 0 {cell}")
    add(f"Vjp{k} xp{k} yp{k} dc 0 ac 1")
    add(f"Vjn{k} yn{k} xn{k} dc 0 ac 1")
    add(f"Ijp{k} 0 xp{k} dc 0 ac 0")
    add(f"Ijn{k} xn{k} 0 dc 0 ac 0")
    ci = 5e-12 if stage == 1 else 2.5e-12
    add(f"XCip{k} on{k} yp{k} sky130_fd_pr__cap_mim_m3_1 {mim(ci)}")
    add(f"XCin{k} op{k} yn{k} sky130_fd_pr__cap_mim_m3_1 {mim(ci)}")
    if phase == "integrating":
        cs = 2.5e-12 if stage == 1 else 1e-12
        cd = cs / 4
        add(f"XCsp{k} yp{k} b{k} sky130_fd_pr__cap_mim_m3_1 {mim(cs)}")
        add(f"XCsn{k} yn{k} b{k} sky130_fd_pr__cap_mim_m3_1 {mim(cs)}")
        add(f"XCda{k} yp{k} yn{k} sky130_fd_pr__cap_mim_m3_1 {mim(cd)}")
        add(f"XCdb{k} yn{k} yp{k} sky130_fd_pr__cap_mim_m3_1 {mim(cd)}")
        add(f"Rb{k} b{k} vocm{tag} 1e9")
    elif stage == 1:
        add(f"XCs2p{k} op{k} vcmi{tag} sky130_fd_pr__cap_mim_m3_1 {mim(1e-12)}")
        add(f"XCs2n{k} on{k} vcmi{tag} sky130_fd_pr__cap_mim_m3_1 {mim(1e-12)}")
    add(f"Rpinp{k} yp{k} vcmi{tag} 1e9")
    add(f"Rpinn{k} yn{k} vcmi{tag} 1e9")
    if k == 1:
        add("* The comparator is a load here, so its clock is held in the state of the phase")
    if phase == "holding":
        add(f"Xcmp{k} op{k} on{k} vdd 0 0 d{k} dpos{k} dneg{k} vdd 0 comparator")
    else:
        add(f"Xcmp{k} op{k} on{k} 0 vdd 0 d{k} dpos{k} dneg{k} vdd 0 comparator")
    add(f"XRst{k} c{k} rst vbn{tag} 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    add(f"Rsp{k} op{k} m{k} 1e15")
    add(f"Rsn{k} on{k} m{k} 1e15")
    add(f"Vh{k} m{k} c{k} dc 0")
    add("")

add("* Gear integration settles the clocked CMFB transient with half the Newton iterations of")
add("* the trapezoidal rule, and KLU cuts the time of each operating point.")
add(".options method=gear klu")
add("")

ks = " ".join(str(k) for k in range(1, 9))
outs = " ".join(f"op{k} on{k}" for k in range(1, 9))
add(".control")
add("set num_threads=1")
add("")
add("* Settle every CMFB with the clocks running")
add(f"save {' '.join(f'v(op{k}) v(on{k}) v(c{k})' for k in range(1, 9))}")
add("set nostepsizelimit")
add(f"tran 5n {TSTOP * 1e6:.6f}u")
add("let last = length(time) - 1")
add("")
add("* Hold each CMFB at its settled offset from the output common mode")
for k in range(1, 9):
    add(f"let hold = (v(op{k})[last] + v(on{k})[last]) / 2 - v(c{k})[last]")
    add(f"alter vh{k} dc = $&hold")
    add(f"alter rsp{k} = 1e9")
    add(f"alter rsn{k} = 1e9")
add("")
add("* Operating point with the phases frozen")
add("save " + " ".join(f"v(op{k}) v(on{k}) v(xp{k}) v(xn{k}) v(yp{k}) v(yn{k}) vjp{k}#branch vjn{k}#branch" for k in range(1, 9)))
add("op")
add(f"wrdata loop_op.txt {' '.join(f'v(op{k}) v(on{k})' for k in range(1, 9))}")
add("")
add("* Inject a differential voltage, then a differential current")
add("ac dec 40 10k 10g")
for k in range(1, 9):
    add(f"let tv{k} = -(v(yp{k}) - v(yn{k})) / (v(xp{k}) - v(xn{k}))")
for k in range(1, 9):
    add(f"alter @vjp{k}[acmag] = 0")
    add(f"alter @vjn{k}[acmag] = 0")
    add(f"alter @ijp{k}[acmag] = 1")
    add(f"alter @ijn{k}[acmag] = 1")
add("ac dec 40 10k 10g")
add("")
add("* Combine both injections into the loop gain")
for k in range(1, 9):
    add(f"let iy = i(vjp{k}) + i(vjn{k})")
    add(f"let ti = iy / (2 - iy)")
    add(f"let loop = (ac1.tv{k} * ti - 1) / (ac1.tv{k} + ti + 2)")
    add(f"let re{k} = real(loop)")
    add(f"let im{k} = imag(loop)")
add(f"wrdata loop_ac.txt {' '.join(f're{k} im{k}' for k in range(1, 9))}")
add(".endc")
add("")
add(".end")

open(OUT, "w").write("\n".join(lines) + "\n")
print(f"wrote {OUT}, tstop {TSTOP * 1e6:.4f} us")
