* merge_fingers test netlist
.subckt cell x g vss
X0 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=3 ps=20 w=7 l=0.35
X1 vss g x vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=10 as=0 ps=0 w=7 l=0.35
X2 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=1 ps=8 w=5 l=0.35
C0 x vss 1.5f
X3 x vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
.subckt other x g vss
X0 x g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=8 as=3 ps=20 w=7 l=0.35
.ends
