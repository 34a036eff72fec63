* wiring test netlist
.subckt cell in x vss
X0 in g sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 g vss 100f
C1 vss g 1.5e-13
C2 x g 20e-15
C3 in vss 0.04p
.ends
