* jescascadeadc modulator top level

.subckt modulator vinp vinn vrefp vrefn clk speed rst c1 c2 vdd vss

* clocks and bias
xclock clk rst p1 p1d p2 p2d p1b p1db p2b p2db chop chopb strobe1 vdd vss clockgen
xbias speed vbp vbpc vbn vbnc vocm vcmi vdd vss bias

* loop 1, a = 0.5
xint1 vinp vinn u1p u1n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db chop chopb
+ dpos1 dneg1 rst vdd vss integrator1
* The comparators fire as p1 rises, after p2d has opened the DAC switches, so a new decision never reverses a connected DAC pair.
* Comparator 1 resets in phase 2, after the chop edge, and comparator 2 as p1 falls.
xcomp1 u1p u1n strobe1 p2d rst c1 dpos1 dneg1 vdd vss comparator

* loop 2, a = 0.4, sampling u1 directly
xint2 u1p u1n u2p u2n vrefp vrefn vcmi vocm vbp vbpc vbn vbnc p1 p1d p2 p2d p1b p1db p2b p2db
+ dpos2 dneg2 rst vdd vss integrator2
xcomp2 u2p u2n p1 p2d rst c2 dpos2 dneg2 vdd vss comparator

* estimated wire loads of the long top-level nets
cwire_p1 p1 vss 60f
cwire_p1d p1d vss 60f
cwire_p2 p2 vss 60f
cwire_p2d p2d vss 60f
cwire_p1b p1b vss 40f
cwire_p1db p1db vss 40f
cwire_p2b p2b vss 40f
cwire_p2db p2db vss 40f
cwire_vrefp vrefp vss 50f
cwire_vrefn vrefn vss 50f
cwire_vcmi vcmi vss 40f
cwire_vocm vocm vss 40f
cwire_vbp vbp vss 30f
cwire_vbpc vbpc vss 30f
cwire_vbn vbn vss 30f
cwire_vbnc vbnc vss 30f
cwire_u1p u1p vss 20f
cwire_u1n u1n vss 20f
cwire_u2p u2p vss 15f
cwire_u2n u2n vss 15f

.ends modulator
