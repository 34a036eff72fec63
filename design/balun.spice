* elm_balun: active balun, common-gate (CG) + common-source (CS), ELM Broadband
*
* Ports
*   in    balun input; the core's fb node (source-follower output, ~0.7 V DC).
*         Both paths are AC-coupled, so no balun DC enters fb (DR2).
*   outp  CG drain (non-inverting), ~ vdd - 0.14 V DC
*   outn  CS drain (inverting),     ~ vdd - 0.14 V DC
*   vbp   bias PMOS gate line (PU at vbp sources I_u = 100 uA)
*   vbn   bias NMOS gate line (NU at vbn sinks I_u = 100 uA)
*   vdd, vss
*
* Units (shared by every block, see architecture.md):
*   NU = nfet_01v8_lvt w=7 l=0.35 at I_u = 100 uA (gm_u ~ 1.06 mS, gm/I ~ 10.6 /V)
*   PU = pfet_01v8_lvt w=20 l=0.35 at I_u
*   RU = res_high_po w=2.85 l=8.5 (a kit generator width), body to vss, ~1.11 kohm at tt.
*        The drawn core writes it as the kit's fixed-width res_high_po_2p85 (what Magic
*        extracts); here, where copies are made with m=, as the scalable res_high_po at
*        w=2.85, the same device: under `signoff sim` m= on the fixed-width wrapper did
*        not multiply (docs/failures.md).
* Every signal device is 10 x NU carrying 10 x I_u = 1 mA, and each load is
* 8 x RU in parallel (~139 ohm), so each side's gain is gm*R_Lb = 10*gm_u*RU/8,
* a ratio of like parts that the constant-gm bias (gm_u = 0.586/R_B) holds:
* gm*R_Lb = 10*0.586*(RU/8)/(RU/2) = 1.47 per side, ~3.3 dB; differential ~2.9 (9.4 dB).
* Multiples are written with m= on one instance of the unit's exact w/l, so
* each copy sits in the unit's model bin and at the unit's current density.
* (m copies share one mismatch draw; CG, CS and the sink are separate instances,
* so they mismatch independently of each other.)
*
* Junction areas on every MOS: a device of total width W um with nf fingers
* gets ad=as=0.29*W, pd=ps=2*(W+0.29*nf); given per copy (w, nf=1) when m is used.
*
* DC plan (schematic, balun test with ideal 100 uA bias stand-ins, five corners):
* scg 0.33-0.41 V (sink V_DS, V_DSAT 0.12-0.19 V), ncg 1.09-1.16 V,
* outp vdd-(0.12..0.15) V, outn vdd-(0.13..0.18) V. Currents: CG 0.90-0.94 mA
* (sink at V_DS ~0.37 V against the reference's ~0.7 V), CS 1.11-1.18 mA (DIBL at
* V_DS ~1.6 V); the CG's gmb (~14 % of gm) roughly evens the two sides' gains.
* Supply current ~2.2 mA: CG ~0.93 + CS ~1.14 + CG-gate replica ~0.1 mA.
*
* Input load on `in`: the CG source, ~1/(gm+gmb) behind 40 pF, in parallel with the
* CS gate (~0.3 pF behind 5.5 pF): 87 - j18 ohm at 500 MHz (tt), real part 74-99 ohm
* over corners with an ideal 100 uA bias. The follower must drive this (a_sf).

.subckt elm_balun in outp outn vbp vbn vdd vss

* ---- filtered vbn tap for the sink and the CS gate ------------------------
* Rf, Cf: RC low-pass (~54 kohm x ~2.3 pF, corner ~1.3 MHz) so the sink's and the
* CS gate's RF (through Cgd and the CS bias resistor) does not ride back onto vbn,
* and vbn's noise is filtered before the sink; no DC flows, so vbnf = vbn.
XRf vbn vbnf vss sky130_fd_pr__res_xhigh_po_0p69 l=17
* Cf: MOS cap, nfet_01v8 gate on vbnf (~0.7 V, inverted), 300 um^2 ~2.3 pF.
XCf vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- CS path: in -> Ccs -> gcs, Mcs drives outn ---------------------------
* Ccs: MIM 3 x 30x30 um ~5.5 pF; ~17x the CS gate's ~0.3 pF (Cgs + Miller Cgd),
* so the divider costs ~0.5 dB; with Rcs the high-pass corner is ~0.6 MHz.
XCcs in gcs sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Rcs: res_xhigh_po ~54 kohm (46-62 k over corners) from the filtered vbn tap: Mcs's gate sits at vbn DC,
* so Mcs is a 10:1 mirror of the bias (1 mA). High enough that its noise current
* into the gate (~55 ohm of coupler at 500 MHz) gives ~30 pV/rtHz, -32 dB under the
* balun's 1.24 nV/rtHz (hand estimate: ngspice models no noise in xhigh_po's body).
XRcs vbnf gcs vss sky130_fd_pr__res_xhigh_po_0p69 l=17
* Mcs: 10 x NU at 10 x I_u = 1 mA: gm ~ 10.6 mS (noise share needs >= 9.7 mS).
XMcs outn gcs vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
* RLn: 8 x RU in parallel ~139 ohm: gain gm*R ~1.47; 1 mA drops ~0.14 V.
XRLn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=8.5 m=8

* ---- CG path: in -> Ccg -> scg, Mcg drives outp ---------------------------
* Ccg: MIM 22 x 30x30 um ~40 pF; the CG source is ~1/gm ~ 90 ohm (+ ~15 ohm of
* the follower), corner 1/(2pi*105*40p) ~ 38 MHz: -0.15 dB and +11 deg at 200 MHz.
XCcg in scg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22
* Msk: the CG's own sink, 10 x NU on vbnf: 1 mA, so no balun DC enters `in`.
XMsk scg vbnf vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Mcg: 10 x NU at 1 mA, equal to Mcs: gm ~ 10.6 mS, input ~1/(gm+gmb).
XMcg outp ncg scg vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=10 ad=2.03 as=2.03 pd=14.58 ps=14.58
* RLp: 8 x RU in parallel ~139 ohm, as RLn.
XRLp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=8.5 m=8

* ---- CG gate bias: replica of the CG over 3 RU ----------------------------
* Mpg: PU on vbp sources I_u into the replica.
XMpg ncg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mrg: diode-connected NU at I_u, same density as Mcg (10 NU at 10 I_u), source at
* the same ~0.33 V, so ncg - V_GS(Mrg) = V(scg) ~ V(srg).
XMrg ncg ncg srg vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Rrg: 3 x RU in series (~3.3 kohm): I_u * 3 RU ~0.33 V = the sink's V_DS,
* 0.20-0.24 V above its V_DSAT over the five corners (balun test).
XRrg1 srg rg1 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg3 rg2 vss vss sky130_fd_pr__res_high_po w=2.85 l=8.5
* Cg: MOS cap holding the CG gate at AC ground: nfet_01v8 gate on ncg (~1.1 V),
* 1200 um^2 ~9.3 pF: 80 ohm at 200 MHz against the stack's ~2 kohm, and the
* Cgs(Mcg)/Cg feedthrough ~2 %. L 3 um keeps its channel resistance ~ a few ohm.
XCg vss ncg vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 m=80 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- estimated wire loads (ideal, the only ideal elements here) ------------
Cw_in in vss 50f ; estimate: fb run from the core to the balun couplers (between blocks)
Cw_scg scg vss 10f ; estimate: short net
Cw_gcs gcs vss 10f ; estimate: short net
Cw_ncg ncg vss 10f ; estimate: short net
Cw_outp outp vss 10f ; estimate: short net (the run to the mixer is the bench's 50 fF)
Cw_outn outn vss 10f ; estimate: short net (the run to the mixer is the bench's 50 fF)
Cw_vbnf vbnf vss 10f ; estimate: short net
.ends elm_balun
