* ELM Broadband: the whole amplifier, two levels above the leaf blocks.
*
* elm_lna_open: the three leaves (elm_core, elm_bias, elm_balun) with the
* supply decap and the estimated wire loads between blocks; both loops are
* brought out open (fbk/rfin: the R_F loop; lpo/lpi: the bias's
* drain-equalising loop) so the loop benches can break them with a probe.
* elm_lna: elm_lna_open with fbk joined to rfin and lpo to lpi - the IP's pins.
* Benches instantiate these by name; signoff supplies the leaves.

.include core.spice
.include bias.spice
.include balun.spice

.subckt elm_lna_open rfin fbk lpo lpi outp outn rf0 rf1 en vdd vss
* core: transconductor, follower, R_F array and R_B (the drawn part)
xcore rfin fbk fb rf0 rf1 vbp vbn rba rbb vdd vss elm_core
* bias: constant-gm beta multiplier; R_B reached through rba/rbb
xbias en rba rbb vbp vbn lpo lpi vdd vss elm_bias
* balun: active CG + CS, AC-coupled from fb
xbalun fb outp outn vbp vbn vdd vss elm_balun
* supply decap: nfet_01v8 MOS capacitor, gate on vdd through a damping resistor,
* 30 x 40x20 um (L 20 um is the longest model bin), about 200 pF at 8.4 fF/um2.
* With the 1.0 nH vdd and 0.5 nH vss bond wires a 40 pF decap resonated near
* 0.65 GHz, in band: undamped, the IP's supply rang +16 dB over the source
* there and S11 went above 0 dB (doc/failures.md). Rdamp, about
* sqrt(1.5 nH/200 pF) = 2.7 ohm in series, makes the resonance (now ~0.29 GHz)
* a loss: poly 36 um wide, 2 um long at 48 ohm/sq. 200 pF, not 40: the
* amplifier's signal current (about 0.1 S times the pin voltage) returns
* through this branch, and with 40 pF and 6 ohm the die's vss moved by 0.4 of
* the pin voltage at 815 MHz (ff_cold), lifting the loop gain in band and
* pulling Re Z_in down: S11 at ff_hot -11.37 dB, ff_cold -11.77 dB; with 200
* pF and 2.7 ohm -12.84 and -14.60 dB (`ac`, extracted core); NF at ss_hot
* 4.24 -> 4.32 dB (`noise`, extracted; the row misses either way).
XCdec vss vdcp vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 m=30 ad=11.6 as=11.6 pd=81.16 ps=81.16
XRdamp vdd vdcp sky130_fd_pr__res_generic_po w=36 l=2
* estimated wire loads between blocks (50 fF a net between blocks, 100 fF on rfin)
Cw_rfin rfin vss 100f ; estimate: pad to core
Cw_vbp vbp vss 50f ; estimate: between blocks
Cw_vbn vbn vss 50f ; estimate: between blocks
Cw_rba rba vss 50f ; estimate: between blocks
Cw_outp outp vss 50f ; estimate: balun to pin
Cw_outn outn vss 50f ; estimate: balun to pin
.ends elm_lna_open

.subckt elm_lna rfin outp outn rf0 rf1 en vdd vss
xopen rfin rfin lp lp outp outn rf0 rf1 en vdd vss elm_lna_open
.ends elm_lna
