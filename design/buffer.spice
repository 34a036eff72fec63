* elm_buffer: source follower and R_F array
.subckt elm_buffer x fb fbk rf0 rf1 vbn vdd vss

* follower gate coupling
* This is the one dominant coupling corner of the R_F loop (~9 MHz). Every other coupler sits
* more than a decade below it, so the loop's low crossing keeps its margin.
* 2 x 25x25 um MIM, 2.5 pF
XCsf x gsf sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
* ~6.8 kohm bias resistor sets the dominant corner
XRgs stap gsf vss sky130_fd_pr__res_xhigh_po_0p69 l=2.1

* follower bias replica
* An NU on vbn pulls I_u through a PU mirror into one follower finger stacked on a diode NU, so
* fb sits near V_GS(NU) and tracks the sink's own gate drive.
* NU on vbn
XMq1 pg vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* PU diode
XMq2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* PU mirror
XMrp stap pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* one follower finger at the follower's density, its body on its source as Msf's is
XMrs stap stap sref sref sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode NU
XMrn sref sref vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* follower and sink
* 45 fingers at ~I_u each: the follower's own V_GS curvature sets the core's IM3 at the cold
* corners, and more gm cuts it; short L for gm per gate capacitance, since its Cgd loads x
* Its body is on fb, in an isolated p-well over deep n-well on vdd: with no body effect the
* follower passes more of x, so the noise after fb counts for less at the input.
XMsf vdd gsf fb fb sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=45 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 45 NU on the filtered vbn, the follower's current
XMsk fb vbs vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 m=45 ad=2.03 as=2.03 pd=14.58 ps=14.58

* sink gate filter
* ~10 kohm into ~11 pF of its own (corner ~1.5 MHz) keeps the bias's noise off fb. The sink's
* gates alone would not do: their Cgd would put part of fb back onto them.
XRfs vbn vbs vss sky130_fd_pr__res_xhigh_po_0p69 l=3.1
XCfs vss vbs vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 m=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; channel ~19 ohm (V_ov ~0.15 V), far under XRfs

* R_F array
* The array is DC-isolated from fb by C_F and held at 0 V, so every switch sees V_GS = vdd.
* 9 x 30x30 um MIM, 16.7 pF
XCF fb nf sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=9
* ~2.9 Mohm hold, corner ~3 kHz with the pin open
XRhold nf vss vss sky130_fd_pr__res_xhigh_po_0p35 l=400

* code map and stated ratios in rf_codes.toml

* base branch, 1 RU, always in
XRF0 nf fbk vss sky130_fd_pr__res_high_po_2p85 l=8.5
* branch 0, 1 RU
XRF1 nf n1 vss sky130_fd_pr__res_high_po_2p85 l=8.5
* switch on the fbk side, V_GS = vdd when on
XS0 n1 g0 fbk vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRg0 rf0 g0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
* branch 1, 2 RU in parallel
XRF2a nf n2 vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRF2b nf n2 vss sky130_fd_pr__res_high_po_2p85 l=8.5
* w=40, half the on-resistance for half the branch resistance
XS1 n2 g1 fbk vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRg1 rf1 g1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
.ends elm_buffer
