* elm_core: transconductor, follower, R_F array and R_B
.include transconductor.spice
.include buffer.spice
.subckt elm_core in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
Xtc in x vbp vbn vdd vss elm_tc
Xbuf x fb fbk rf0 rf1 vbn vdd vss elm_buffer

* R_B, eight RU in parallel
* The same unit as R_L and R_F, so gm*R tracks. Eight, for the bias's four-unit core.
XRB1 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB2 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB3 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB4 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB5 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB6 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB7 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB8 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
.ends elm_core
