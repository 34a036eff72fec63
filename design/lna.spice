* ELM Broadband: the whole amplifier

.include core.spice
.include bias.spice
.include balun.spice

* both loops brought out for the loop benches
.subckt elm_lna_open rfin fbk lpo lpi outp outn rf0 rf1 en vdd vss
* drawn core
* R_B's cold end (rbb) goes to vss here: the top draws it as a Kelvin strap to M1's source bar.
xcore rfin fbk fb rf0 rf1 vbp vbn rba vss vdd vss elm_core
* constant-gm bias, R_B through rba
xbias en rba vbp vbn lpo lpi vdd vss elm_bias
* balun
xbalun fb outp outn vbp vbn vdd vss elm_balun
* supply decap
* ~200 pF MOS cap (L 20 um, the longest model bin) behind ~2.7 ohm, sqrt(1.5 nH/200 pF), so the
* resonance with the supply bond wires is damped and the signal current closes on chip.
XCdec vss vdcp vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 m=30 ad=11.6 as=11.6 pd=81.16 ps=81.16 ; channel ~4 ohm (V_ov ~1.3 V)
* poly 36 um wide, 2 um long, ~2.7 ohm
XRdamp vdd vdcp sky130_fd_pr__res_generic_po w=36 l=2
* estimated wire loads
Cw_rfin rfin vss 100f ; estimate: pad to core
Cw_fb fb vss 50f ; estimate: core to the balun's couplers
Cw_vbp vbp vss 50f ; estimate: between blocks
Cw_vbn vbn vss 50f ; estimate: between blocks
Cw_rba rba vss 50f ; estimate: between blocks
Cw_outp outp vss 50f ; estimate: balun to pin
Cw_outn outn vss 50f ; estimate: balun to pin
* The follower's p-well junction to its deep n-well (on vdd) is drawn, but the extraction gives
* only part of the kit's junction model: the rest is added here as a linear estimate.
Cw_dnw fb vdd 33f ; estimate: the follower's well junction beyond the extracted part
.ends elm_lna_open

* IP pins, both loops closed
.subckt elm_lna rfin outp outn rf0 rf1 en vdd vss
xopen rfin rfin lp lp outp outn rf0 rf1 en vdd vss elm_lna_open
.ends elm_lna
