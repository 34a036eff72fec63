* elm_tc: complementary common-source transconductor of ELM Broadband (second cut: Mn and its head
* widened 1.8x for the noise figure at the hot corners, design review R2, R10, R13).
* Ports: in  (RF input, 0 V DC; MIM top plates), x (output; self-biased at V_GS(Mn), 0.68 V at tt),
*        vbp (head bias from elm_bias), vbn (the tap's sink), vdd, vss.
* Junction areas on every MOS, per finger of width W (um): ad=as=0.29*W, pd=ps=2*(W+0.29).
* Copies made with m are the fingers of one device (one mismatch draw, as wanted here).
* MIM: cap_mim_m3_1, ~2.06 fF/um2; c0 (top plate) on the driving side, bottom plate on the gate.
* res_xhigh_po w=0.35: ~7.4 kohm per um of length at tt.
.subckt elm_tc in x vbp vbn vdd vss
* Head Mh: 63 x PH (four fingers w=20 l=0.35 per I_u) on vbp, as many units as Mn so Mn keeps the bias unit's
* density and gm_n stays a multiple of the bias's gm. PH is PU at a quarter of its density (vbp's
* reference P3 widened alike, design/bias.spice), so the stack current is unchanged and Mh's V_DSAT
* leaves the stack room at the hot, low-resistance corners (design review R19).
XMh hs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=252 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mp: 10 fingers of 20 um (200 um), kept at its size (its Cgg per mS is about 1.5x Mn's, below) and
* run at the larger stack current: gm_p 17.3 mS at tt, 14.4 ss_cold, 14.3 ss_hot, 21.0 ff_cold, 20.2
* ff_hot, 24-26 % of the pair (block test deck, .op); V_DSAT 0.25 V at ss_cold (<= 0.45 V).
* Body on its own source (own n-well), so hs keeps room for the head.
XMp x gp hs hs sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mn: 63 x NU (w=7 l=0.35 per I_u) at the head current: gm_n = 63 gm_u (gm_u ~0.51/R_B measured):
* 54.2 mS tt, 40.9 ss_cold, 44.0 ss_hot, 68.8 ff_cold, 64.7 ff_hot (block test deck, .op). 1.8x, not
* 2x: at 70 units (R_L half an RU) S11 at ff_cold read -9.55 dB (ac bench) as the input's capacitance
* grew; at 56 units NF at ss_hot read 4.00 dB (noise bench); doc/failures.md, NF attempts 1-4.
XMn x gn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=63 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Input couplers, ~26x and ~19x the gate capacitance of Mn (Cgg 0.77 pF) and Mp (0.40 pF), ss_cold
* .op: < 5 % divider loss. Ccn grew with Mn (6 -> 11 units).
* Capacitance at rfin, tally per mS of gm added (ss_cold, .op Cgg, block test deck): Mn's 28 added
* units add 18.2 mS and 0.34 pF of Cgg (19 fF/mS; Mp's is 28 fF/mS), plus their gate-drain overlap
* times the x/in gain (~14), which the model's .op does not list. The budget (<= 2.1 pF) is judged by
* its rows: S11 at 1 GHz at ss_cold -16.1 dB (was -10.1), s11 worst -10.65 dB at ff_cold over 0.2-0.8
* GHz (ac bench, signoff sim, schematic): the input's capacitance is partly offset by the loop's
* rising input impedance, and it is what stopped Mn at 63 units (ff_cold S11).
XCcn in gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
XCcp in gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* Mn self-bias, gate to drain: ~5.9 Mohm. Seen from gn it is divided by the x/in gain (~14), so its
* high-pass corner with Ccn (11 units) lands near 20 kHz (estimate, 35 kHz scaled by 6/11): well under the dominant
* follower corner (DR11).
XRgn x gn vss sky130_fd_pr__res_xhigh_po_0p35 l=800
* Start-up clamp across Rgn: off in operation (V_GS = V_DS = 0, x = gn); at power-up Mn is off, x sits
* near vdd and this diode charges gn in well under a microsecond instead of Rgn*Ccn (~120 us with
* Ccn at 11 units). Low-threshold (nfet_01v8_lvt, w 2): the nfet_01v8 w 1 clamp let go with x still
* ~0.5 V above gn at ss_cold, and x then crept down through Rgn: the supply current settled 2.59 us
* after the ramp, 1.33 us with this one (startup bench, ss_cold, signoff sim, schematic). It stays
* off while x - gn < ~0.4 V, above the x swing at the iip3 bench's levels (~0.16 V peak, -34 dBm).
XMcl x x gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mp gate tap: a replica of Mp's V_SG under a drop from vdd (design review R16). A branch of I_u
* runs from vdd through two RU (Rd1, Rd2) to pr, then through the diode Mpr at Mp's current density
* into the sink Mpk, so ptap = vdd - 2 I_u RU - V_SG(Mp) and hs settles near pr: Mh keeps V_SD
* = 2 I_u RU, which follows the bias's overdrive, at every corner and supply, and Mp gets the rest.
* Two RU: Mh's V_DSAT plus margin at the hot corners, with Mp's own margin left at 1.7 V.
XRd1 vdd pd vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRd2 pd pr vss sky130_fd_pr__res_high_po_2p85 l=8.5
* Mpr: Mp's unit width per I_u (200 um at 63 I_u), body on its source as Mp's is
XMpr ptap ptap pr pr sky130_fd_pr__pfet_01v8_lvt w=3.17 l=0.35 ad=0.919 as=0.919 pd=6.92 ps=6.92
* Mpk: one NU on vbn, the branch's I_u
XMpk ptap vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* Series gate resistor ~74 kohm: its corner with Ccp stays a decade and more under the dominant
* follower corner (DR11). Short, because the tap's branch stops while en is low and ptap then
* rises: gp must come back within the start-up time, and the head's current follows gp.
XRgp ptap gp vss sky130_fd_pr__res_xhigh_po_0p35 l=10
* Load R_L = 1 RU (~1.11 kohm at tt), returned to vss through C_L = 6 units (~11 pF, corner ~13 MHz
* with 1 RU, where 2 RU and 11 units had ~14 MHz: no DC out of x). Was 2 RU in parallel (scaled with
* the stack current, R13); one RU raises the loop gain A by ~20 % (|A| at 100 MHz, ss_hot, 8.4 -> 10.1;
* scratch copy of the `ac` bench's extracted deck, one R_L unit removed), which lowers R_in at the
* high-R corners and the input-referred noise behind x: S11 attempt 2 in doc/failures.md. Figures
* (signoff sim, extracted core, with the 40 pF supply decap of that time): s11 -11.16 dB ff_hot, -12.75 ss_hot, -11.77 ff_cold, -13.54 tt,
* -16.72 ss_cold (core_s11 the same); nf 4.26 dB at ss_hot (was 4.47). Cost: IIP3 0.5-1 dB lower at
* each corner (fb swings ~1.6 dB more per pin dBm; `iip3` bench, schematic). With the 200 pF decap
* (design/lna.spice) the whole run of 2026-12-23 reads s11 -12.84 dB worst (ff_hot), nf 4.32 dB at
* ss_hot (extracted).
* The pair's output conductance g_o as a share of the x load, g_o / (g_o + 1/R_L), NOT the third
* the architecture asks for (DR5, R6). Measured with R_L = 2 RU: 64 % tt, 56 % ss_cold, 63 % ss_hot,
* 60 % ff_cold, 74 % ff_hot (block test deck, not kept: the whole amplifier at the corner with rfin
* AC-grounded through 1 F and 1 A AC into x; Re Y_x at 500 MHz with and without R_L; schematic). With
* one RU (this circuit), measured: 77.8 % tt, 71.5 % ss_cold, 77.1 % ss_hot, 78.2 % ff_cold, 83.2 %
* ff_hot (gds of Mn and Mp from .op against the R_L unit's resistance, 1113 ohm tt, 1261 ss, 955 ff:
* the `ac` bench's schematic deck at each corner with those probes added; not kept). .op gds_n +
* gds_p (the same with one RU or two): 3.15 mS tt, 1.99 ss_cold, 2.67 ss_hot, 3.75 ff_cold, 5.19 ff_hot;
* Mp's part 2.18 mS at tt (69 %), 1.88 at ss_hot,
* 3.72 at ff_hot. The gain spread at 500 MHz over the corners reads 2.59 dB with one RU (`ac` bench,
* signoff sim, extracted; goal 3 dB).
XRL1 x xl vss sky130_fd_pr__res_high_po_2p85 l=8.5
XCL xl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6
* C_S: MOS decap on the head drain, nfet_01v8 in inversion (gate at hs), 200 fingers w=20 l=4:
* ~125 pF (measured 94 pF at m=150), |Z| ~6.4 ohm at 200 MHz: 0.11/gm_p at tt (17.3 mS), 0.13/gm_p
* at ff_cold (21.0 mS), so slightly over the plan's 0.1/gm_p now that Mp runs at the larger
* current (not resized in this cut); channel ESR ~10 mohm.
XCs vss hs vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends elm_tc
