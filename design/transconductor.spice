* elm_tc: complementary transconductor
.subckt elm_tc in x vbp vbn vdd vss

* head
* 76 PH on vbp, one per NU of Mn, so Mn runs at the bias unit's density and gm_n is a multiple
* of the bias's gm. PH is four PU fingers, a quarter of PU's density, so V_DSAT leaves the stack room.
XMh hs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=304 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pair
* Mp, 16 fingers of 20 um, so its V_DSAT leaves it room at fast, hot and 1.7 V, where its output
* conductance, most of the x load, climbs as the room goes. Wider costs S11 at 1 GHz, its Cgg per
* mS being about 1.5x Mn's, and noise in its gate wiring.
* Its body is on its own source, in its own n-well, so hs keeps room for the head.
XMp x gp hs hs sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=16 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Mn, 76 NU; more units cost S11 at the fast corners through the input's capacitance
XMn x gn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=76 ad=2.03 as=2.03 pd=14.58 ps=14.58

* input couplers
* about 25x Mn's Cgg, under 5 % divider loss
XCcn in gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=13
* about 16x Mp's Cgg
XCcp in gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* Mn self-bias
* ~5.9 Mohm gate to drain, divided by the x/in gain at gn, so its corner with Ccn sits far
* under the dominant follower corner
XRgn x gn vss sky130_fd_pr__res_xhigh_po_0p35 l=800
* The clamp charges gn at power-up, when x sits near vdd and Rgn*Ccn would take ~100 us. It is
* off in operation (x = gn), and low-threshold so it lets go with x close to gn at ss_cold.
XMcl x x gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mp gate tap
* A branch of I_u runs from vdd through two RU to pr, then through a diode at Mp's density into
* an NU on vbn, so hs settles near pr and Mh keeps V_SD = 2 I_u RU, which follows the bias's
* overdrive, at every corner and supply.
* two RU, Mh's V_DSAT plus margin at the hot corners
XRd1 vdd pd vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRd2 pd pr vss sky130_fd_pr__res_high_po_2p85 l=8.5
* Mp's width per I_u, body on its source as Mp's is
XMpr ptap ptap pr pr sky130_fd_pr__pfet_01v8_lvt w=4.21 l=0.35 ad=1.221 as=1.221 pd=9 ps=9
* one NU on vbn
XMpk ptap vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* The tap's branch stops while en is low and ptap rises, so Rgp is short (~59 kohm) and gp comes
* back within the start-up time; its corner with Ccp stays well under the dominant one.
XRgp ptap gp vss sky130_fd_pr__res_xhigh_po_0p35 l=8

* load
* R_L is one RU; the pair's g_o is most of the x load, so one RU rather than two keeps the loop
* gain up for S11 at the high-resistance corners.
XRL1 x xl vss sky130_fd_pr__res_high_po_2p85 l=8.5
* 6 units, ~11 pF, no DC out of x
XCL xl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=6

* C_S
* ~125 pF MOS decap on hs, gate at hs in inversion, so the RF current loop closes on chip
XCs vss hs vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=200 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; channel ~0.3 ohm (V_ov ~0.9 V)
.ends elm_tc
