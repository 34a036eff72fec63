* elm_buffer: source-follower buffer and R_F array of ELM Broadband (first cut, sized at tt).
* Ports: x (from elm_tc), fb (follower output, to the balun; ~0.70 V), fbk (feedback end, joined to
*        rfin one level up; 0 V DC), rf0, rf1 (static code pins, driven at vdd or 0), vbn, vdd, vss.
* Junction areas on every MOS, per finger of width W (um): ad=as=0.29*W, pd=ps=2*(W+0.29).
* MIM: cap_mim_m3_1, ~2.06 fF/um2, c0 (top plate) on the driving side.
.subckt elm_buffer x fb fbk rf0 rf1 vbn vdd vss
* Follower gate coupler 2.5 pF with a ~6.8 kohm bias resistor (l 2.1 um; 20 kohm at 6.2 um, scaled):
* corner ~9 MHz (estimate), the one DOMINANT coupling corner of the R_F loop (DR11); every other
* coupler (Ccn/Rgn ~20 kHz, Ccp/Rgp ~90 kHz, C_F/Rhold ~3 kHz) sits more than a decade below it.
* Raised from ~3 MHz (20 kohm) for the low crossing's margin (R3): least margin 60.5 deg at ss_cold,
* code 11, against 56.3 deg at 20 kohm (stability bench, rfsel 0-3, five corners, signoff sim,
* schematic). The return of R_L (C_L, ~14 MHz) is a load shelf at x, not a coupler in the loop.
XCsf x gsf sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
XRgs stap gsf vss sky130_fd_pr__res_xhigh_po_0p69 l=2.1
* Follower bias tap (replica): one NU on vbn pulls I_u through a diode PU; a second PU mirrors it into
* a diode-connected finger of Msf (w=5 l=0.15 at I_u = Msf's own density) stacked on a diode NU.
* stap = V_GS(NU) + V_GS(Msf finger, source at the same level), so fb = stap - V_GS(Msf) ~ V_GS(NU):
* 0.68-0.72 V at all five corners, tracking the sink's own gate drive (DR4).
XMq1 pg vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMq2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrp stap pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMrs stap stap sref vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMrn sref sref vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Msf: 30 fingers w=5 l=0.15 (150 um) at 100 uA each nominal; short L for gm per gate capacitance
* (its Cgd and (1-a_sf)Cgs load x). Wider buys little a_sf (body effect and the 95 ohm load bound it).
* Measured (.op, whole amplifier, block test deck, schematic): I_D 2.62 mA tt, 1.75 ss_cold, 2.46
* ss_hot, 2.69 ff_cold, 4.01 ff_hot; gm 35.7, 31.0, 30.2, 42.2, 42.5 mS; fb 0.70, 0.67, 0.68, 0.72,
* 0.75 V. Msf and its sink at 45 units (same density) did not raise the core's own IIP3 at ss_cold
* or ff_hot (scratch copy of the iip3 bench; doc/failures.md): kept at 30.
XMsf vdd gsf fb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=30 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Sink: 30 x NU on vbn = 3 mA nominal; V_DSAT 0.15 V tt, 0.10 ss_cold, 0.18 ss_hot, 0.11 ff_cold,
* 0.20 ff_hot under V_DS = fb (0.67-0.75 V) (same .op deck as Msf).
XMsk fb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=30 ad=2.03 as=2.03 pd=14.58 ps=14.58
* R_F array, DC-isolated from fb by C_F (16.7 pF, -j19 ohm at 500 MHz) and held at 0 V by ~2.9 Mohm
* (with the pin open that hold sets a ~3 kHz corner against C_F + C_in, far under the dominant one).
XCF fb nf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
XRhold nf vss vss sky130_fd_pr__res_xhigh_po_0p35 l=400
* Code map (rf1 rf0), nominal R_F from RU = 1.11 kohm (ratio to code 01):
*   00: base only             1110 ohm (2.00)   highest, loop still closed
*   01: base || branch 0       555 ohm (1.00)   default, ~50*(1+A)
*   10: base || branch 1       370 ohm (0.667)
*   11: base || both           278 ohm (0.500)  lowest
* Switch on-resistance (~20 ohm for S0, ~10 ohm for S1), C_F and the follower output raise the low
* codes a little: |Z| into the open fbk node at 100 MHz, tt, schematic: 1131, 590, 409, 319 ohm,
* ratios 1.92, 1, 0.69, 0.53. The line below states them for the `stability` bench, which reads
* the impedance into the open fbk node at each code and fails a code more than 10 % off its ratio:
* rf_ratio: 00=1.92 01=1.00 10=0.69 11=0.53
* base branch: 1 RU, always in
XRF0 nf fbk vss sky130_fd_pr__res_high_po_2p85 l=8.5
* branch 0 (rf0): 1 RU + switch (nfet_01v8 w=20 l=0.15, source on fbk at 0 V: V_GS = vdd when on)
XRF1 nf n1 vss sky130_fd_pr__res_high_po_2p85 l=8.5
XS0 n1 g0 fbk vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRg0 rf0 g0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
* branch 1 (rf1): 2 RU in parallel + switch (w=40: half the on-resistance for half the branch resistance)
XRF2a nf n2 vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRF2b nf n2 vss sky130_fd_pr__res_high_po_2p85 l=8.5
XS1 n2 g1 fbk vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRg1 rf1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends elm_buffer
