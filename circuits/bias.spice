* Constant-gm bias

.subckt bias speed vbp vbpc vbn vbnc vocm vcmi vdd vss

* Decode speed
XIP speedb speed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN speedb speed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Beta-multiplier core, 2.7 uA a branch at tt, K = 4
* The PMOS core and its copies are wide enough to run in weak inversion, so the current
* follows UT/R rather than 1/(mu R^2). The input pairs sit near weak inversion too, so
* their gm then holds at fast MOS with high resistors, hot, where fast-mode settling is slowest.
XMP1 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ long for mirror accuracy at 1.62 V
XMP2A vng vpg ps vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ K = 4, one of four
XMP2B vng vpg ps vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ K = 4, two of four
XMP2C vng vpg ps vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ K = 4, three of four
XMP2D vng vpg ps vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ K = 4, four of four
XMNA vpg vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
XMNB vng vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 mirror
XRS1 vdd rs1 vss sky130_fd_pr__res_high_po_0p35 l=6.85 $ 22 kOhm in all, sets 2.7 uA at tt
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po_0p35 l=6.85
XRS3 rs2 ps vss sky130_fd_pr__res_high_po_0p35 l=6.85

* Start-up leg
* The core also rests with no current at all, so XST pulls vpg low until the
* core runs and XSD turns it off. The pull-up draws under 1 uA.
XSU1 start vss su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
XSU2 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, two in series
XSD start vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the pull-up at every corner
XST vpg start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start kick

* vbn leg, one slice in precise mode and four in fast mode
XPN0 vbn vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ core copy, 2.7 uA
XPN1 sn1 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ core copy, fast only
XPN2 sn2 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ core copy, fast only
XPN3 sn3 vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ core copy, fast only
XSN1 vbn speedb sn1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, mV drop
XSN2 vbn speedb sn2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, mV drop
XSN3 vbn speedb sn3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, mV drop
XKN vbn vbnc dn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ half cascode
XDN dn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ half unit at half the unit current
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against CMFB kicks

* vbp leg
* The kit's pfet_01v8 bins change strength per micron below W=7, so the diode
* stays in the unit's bin and takes 0.7 Iu.
XNP np vbn vss vss sky130_fd_pr__nfet_01v8 w=16.8 l=2 ad=4.872 as=4.872 pd=34.47 ps=34.47 $ 1.4 times the vbn diode
XKNP vbp vbnc np vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.5 ad=2.436 as=2.436 pd=17.67 ps=17.67 $ cascode at the same density
XKP vbp vbpc dp vdd sky130_fd_pr__pfet_01v8 w=21 l=0.5 ad=6.09 as=6.09 pd=42.87 ps=42.87 $ cascode at the same density
XDP dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=2 ad=12.18 as=12.18 pd=84.87 ps=84.87 $ 0.7 unit at 0.7 Iu
XCP vdd vbp sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF to vdd

* vbnc leg
* The resistor carries four half slices in both modes. The replica takes one
* in precise mode and all four in fast mode, so it runs at a quarter of the
* unit density and its source sits 0.3 V up, where the unit sink's drain must be.
XPH1 ph vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ half slice, two in series
XPH2 vbnc vpg ph vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ half slice, two in series
XPF steern vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ core copy
XPG1 pg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ half slice, two in series
XPG2 steern vpg pg vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ half slice, two in series
XSNF vbnc speedb steern vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steer, fast
XSNP nx speed steern vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steer, precise
XDNC vbnc vbnc nx vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ quarter cascode, widened for narrow-width Vt
XCNC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF against kicks from the folding nodes
XRN1 nx rn1 vss sky130_fd_pr__res_high_po_0p35 l=5.445 $ 36 kOhm in all, 0.55 of the first cut, for headroom at slow MOS with low resistors
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=5.445
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=5.445
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=5.445
XRN5 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=5.445
XRN6 rn5 vss vss sky130_fd_pr__res_high_po_0p35 l=5.445

* vbpc leg, the mirror image of the vbnc leg
XNH1 nh vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half slice, two in series
XNH2 vbpc vng nh vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half slice, two in series
XNF steerp vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ core copy
XNG1 ng vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half slice, two in series
XNG2 steerp vng ng vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half slice, two in series
XSPF vbpc speed steerp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steer, fast
XSPP px speedb steerp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ steer, precise
XDPC vbpc vbpc px vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter cascode
XCPC vdd vbpc sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF to vdd
XRP1 vdd rp1 vss sky130_fd_pr__res_high_po_0p35 l=5.995 $ 39 kOhm in all, 0.55 of the first cut, for headroom at slow MOS with low resistors
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=5.995
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=5.995
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=5.995
XRP5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=5.995
XRP6 rp5 px vss sky130_fd_pr__res_high_po_0p35 l=5.995

* vocm and vcmi ladder, 18 units, 10 uA
XRL1 vdd rl1 vss sky130_fd_pr__res_high_po_0p35 l=9 $ 10 kOhm unit
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL4 rl3 rl4 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL5 rl4 rl5 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL6 rl5 rl6 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL7 rl6 rl7 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL8 rl7 rl8 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL9 rl8 vocm vss sky130_fd_pr__res_high_po_0p35 l=9
XRL10 vocm rl10 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL11 rl10 rl11 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL12 rl11 rl12 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL13 rl12 rl13 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL14 rl13 vcmi vss sky130_fd_pr__res_high_po_0p35 l=9
XRL15 vcmi rl15 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL16 rl15 rl16 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL17 rl16 rl17 vss sky130_fd_pr__res_high_po_0p35 l=9
XRL18 rl17 vss vss sky130_fd_pr__res_high_po_0p35 l=9

* Decouple vocm and vcmi
* vcmi takes the summing-node charge of both integrators each phase, so it
* gets 8 pF against the 31 kOhm of the ladder.
XCO vocm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF
XCI1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF unit
XCI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCI3 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCI4 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends bias
