* elm_balun: active balun
.subckt elm_balun in outp outn vbp vbn vdd vss

* filtered vbn for the CG's sink
XRf vbn vbnf vss sky130_fd_pr__res_xhigh_po_0p69 l=17 ; ~1.3 MHz low-pass with Cf keeps RF off vbn
XCf vss vbnf vss vss sky130_fd_pr__nfet_01v8 w=5 l=3 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ~2.3 pF MOS cap, channel ~80 ohm (estimate), small against XRf

* CS path
XCcs in gcs sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 ; ~0.6 MHz corner with Rcs
XMcs outn gcs scs vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=18 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 18 NU, gm equal to the CG's
* Degeneration of 9 RU in parallel cuts the CS's own third order and its remix of fb's second order.
XRes scs ret vss sky130_fd_pr__res_high_po w=2.85 l=8.5 m=9 ; RU/9
XCes scs ret sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; ~0.97 pF, Res bypassed towards 1 GHz
XRLn vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=8.5 m=5 ; RU/5 keeps the CS out of triode at ff_hot, gain a ratio of R units

* CS signal return on chip
* Res returns to ret, not vss. Returned to vss, the CS's signal current ran through the vss bond
* wire, which lies in Mn's gate-source loop, and lifted the core's loop gain near 800 MHz.
XMrt ret vbnf vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=24 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 24 NU carry the CS's DC
XCret ret vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 ; ~40 pF, well under Res + 1/gm in band

* CS gate replica
* A PH feeds a diode NU over 2 RU (Res scaled 18:1) and 3 RU (the V_DS of Mrt), so gcr sits
* where the CS's source stack needs its gate.
XMpc gcr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; PH, the head unit on vbp, ~I_u
XMrc gcr gcr src vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; NU at the CS's density
XRrc0 src rch vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrch rch rr1 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrr1 rr1 rr2 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrr2 rr2 rr3 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrr3 rr3 vss vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XCgr vss gcr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=60 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; filters the replica's noise; short fingers, channel ~2 ohm (estimate)
XRcs gcr gcs vss sky130_fd_pr__res_xhigh_po_0p69 l=17 ; ~54 kohm, its noise current negligible at the gate

* CG path
XCcg in cga sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 ; ~40 pF, ~21 MHz corner against the CG's input
* The CG's sink sits on the fb side of Reg, so most of its noise current goes into fb, not the CG.
XMsk cga vbnf vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 20 NU, the CG's current
XReg cga scg vss sky130_fd_pr__res_high_po w=2.85 l=8.5 m=6 ; RU/6 degeneration
XCeg cga scg sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; ~0.97 pF, Reg bypassed towards 1 GHz
XMcg outp ncg scg vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; 20 NU at the sink's density
* RU/4 keeps the CG out of triode at ff_hot; RU/3 did not.
XRLp vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=8.5 m=4 ; RU/4

* CG gate replica over 8 RU
* ncg = V_GS + 8 I_u RU: the sink's V_DS at ss_cold and the CG's V_DS at ff_hot bound the count.
XMpg ncg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; PH, the head unit on vbp, ~I_u
XMrg ncg ncg srg vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 ; NU at the CG's density
XRrg0 srg rg0 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg1 rg0 rg1 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg2 rg1 rg2 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg3 rg2 rg3 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg4 rg3 rg4 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg5 rg4 rg5 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg6 rg5 rg6 vss sky130_fd_pr__res_high_po w=2.85 l=8.5
XRrg7 rg6 vss vss sky130_fd_pr__res_high_po w=2.85 l=8.5
* The models carry no channel resistance; XCg's short fingers keep it well under the gate's
* reactance in band.
XCg vss ncg vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 m=240 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; ~9 pF holds the CG gate at AC ground; short fingers, channel ~0.4 ohm (estimate)
.ends elm_balun
