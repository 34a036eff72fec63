* elm_core, extracted by Magic (shortened for tests/test_x_load.py)
.subckt elm_core in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
X0 vss xtc_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X1 x xtc_gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X2 x x xtc_gn vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 x xtc_gp xtc_hs xtc_hs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=2q0.29 w=20 l=0.35 extra
X4 x xbuf_gsf sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X5 vdd xbuf_gsf fb vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 x xtc_xl vss sky130_fd_pr__res_high_po_2p85 l=8.5
X7 xbuf_stap xbuf_gsf vss sky130_fd_pr__res_xhigh_po_0p69 l=2.1
Cw1 vss x 9.7e-14
Cw2 x xbuf_gsf 1.1e-13
Cw3 x vss
Cw4 xbuf_gsf vss 4.9e-14
Cw5 fb vdd 1e-15
.ends
