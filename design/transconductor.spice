* elm_tc: complementary common-source transconductor of ELM Broadband (first cut, sized at tt).
* Ports: in  (RF input, 0 V DC; MIM top plates), x (output; self-biased at V_GS(Mn), ~0.70 V at tt),
*        vbp (head bias from elm_bias), vdd, vss.
* Junction areas on every MOS, per finger of width W (um): ad=as=0.29*W, pd=ps=2*(W+0.29).
* Copies made with m are the fingers of one device (one mismatch draw, as wanted here).
* MIM: cap_mim_m3_1, ~2.06 fF/um2; c0 (top plate) on the driving side, bottom plate on the gate.
* res_xhigh_po w=0.35: ~7.4 kohm per um of length at tt.
.subckt elm_tc in x vbp vdd vss
* Head Mh: 35 x PU (w=20 l=0.35 per I_u) on vbp: 35 I_u = 3.5 mA nominal (3.26 mA at tt with the
* diode stand-in: Mh sits at V_SD ~0.47 V against the bias diode's 0.57 V), same L and density as PU.
XMh hs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mp: 10 fingers of 20 um (200 um): gm_p ~15 mS = 31 % of the pair; V_DSAT 0.34 V at tt, 0.24 V at
* ss_cold (<= 0.45 V). Larger lowers g_o little (pfet_lvt L 0.35 keeps gds/Id ~0.45 /V) and costs C_x.
* Body on its own source (own n-well), so hs keeps room for the head.
XMp x gp hs hs sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mn: 35 x NU (w=7 l=0.35 per I_u) at the head current: gm_n = 35 gm_u = 35 * 0.586/R_B (~33 mS at tt).
XMn x gn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Input couplers, ~20x and ~15x the gate capacitance of Mn (~0.45 pF) and Mp (~0.5 pF): < 10 % divider loss.
XCcn in gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
XCcp in gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* Mn self-bias, gate to drain: ~5.9 Mohm. Seen from gn it is divided by the x/in gain (~14), so its
* high-pass corner with Ccn lands near 35 kHz: a decade and more under the dominant follower corner (DR11).
XRgn x gn vss sky130_fd_pr__res_xhigh_po_0p35 l=800
* Start-up clamp across Rgn: off in operation (V_GS = V_DS = 0, x = gn); at power-up Mn is off, x sits
* near vdd and this diode charges gn in well under a microsecond instead of Rgn*Ccn ~60 us.
XMcl x x gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Mp gate tap: divider 0.327 vdd (~4.4 uA); gp ~0.59 V at tt puts hs ~1.33 V: Mp V_SD 0.62 V and
* head margin 0.25 V at tt, >= 50 mV at ss_cold 1.7 V (DR1).
XRpt1 vdd ptap vss sky130_fd_pr__res_xhigh_po_0p35 l=37
XRpt2 ptap vss vss sky130_fd_pr__res_xhigh_po_0p35 l=18
* Series gate resistor ~0.15 Mohm (+ ~90 kohm of tap): corner with Ccp ~90 kHz, under the dominant
* follower corner (DR11); time constant with Ccp ~1.8 us, so the supply current settles within
* 3.4 us after the ramp and after enable at ss_cold (startup bench). At ~0.52 Mohm gp still drifted
* after 10 us, and the supply current read after the ramp and after enable differed by
* 2.8 % at ss_cold (startup row; docs/failures.md); the pin-open low-crossing margin at ss_cold
* did not move (43.7 deg, code 11).
XRgp ptap gp vss sky130_fd_pr__res_xhigh_po_0p35 l=20
* Load R_L = 1 RU (~1.11 kohm) returned to vss through C_L = 20.6 pF (no DC out of x; corner ~7 MHz).
* One RU, not fewer: the pair's g_o (~2.3 mS at tt) already exceeds 1/R_L; see the block report.
XRL1 x xl vss sky130_fd_pr__res_high_po_2p85 l=8.5
XCL xl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* C_S: MOS decap on the head drain, nfet_01v8 in inversion (gate at hs ~1.3 V), 200 fingers w=20 l=4:
* ~125 pF (measured 94 pF at m=150), |Z| ~6.4 ohm <= 0.1/gm_p at 200 MHz; channel ESR ~10 mohm.
XCs vss hs vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends elm_tc
