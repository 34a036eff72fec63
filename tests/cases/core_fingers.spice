* Device groups of an extracted core (hand-written for tests/test_core_cells.py)
.subckt elm_balun in outp outn vbp vbn vdd vss
X0 x xtc_gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
.ends
.subckt elm_core in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
X0 vss xtc_gn x vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X1 x xtc_gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
X2 x x xtc_gn vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 x xtc_gp xtc_hs xtc_hs sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X4 xtc_hs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X5 vdd vbp xtc_hs vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X6 xtc_pg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.35
X7 x xtc_gn vss vss sky130_fd_pr__nfet_01v8 ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=0.35
.ends
