* elm_core: transconductor + source-follower buffer + R_F array + R_B of ELM Broadband (first cut).
* Ports: in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
*   in   : RF input of the transconductor (MIM top plates; joined to fbk and rfin one level up)
*   fbk  : feedback end of the R_F array (0 V DC through the array's hold resistor)
*   fb   : follower output, ~0.70 V, feeds the balun (AC-coupled there)
*   rf0, rf1 : R_F code pins (static). Codes (rf1 rf0): R_F of the resistors alone, then the
*          impedance into the open fbk node (array + switch + C_F + follower output) and its ratio
*          to code 01, schematic, tt, 100 MHz:
*          00 -> 1110 ohm; 1131 ohm, ratio 1.92   (highest; base branch only, loop closed)
*          01 ->  555 ohm;  590 ohm, ratio 1.00   (default, ~50*(1+A))
*          10 ->  370 ohm;  409 ohm, ratio 0.69
*          11 ->  278 ohm;  319 ohm, ratio 0.53   (lowest)
*          Ratios over the five corners at 100 and 500 MHz: 1.89-1.94, 1, 0.68-0.70, 0.52-0.56.
*          (the array and its comments are in buffer.spice)
*   vbp, vbn : bias from elm_bias (one PH / one NU at I_u)
*   rba, rbb : the two ends of R_B, the bias resistor of elm_bias (rbb at the degenerated source side)
* Loop gain A = v(fb)/v(in) = (gm_n + gm_p)*a_sf/(1/R_L + g_o); input resistance R_F/(1+A).
.include transconductor.spice
.include buffer.spice
.subckt elm_core in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
Xtc in x vbp vbn vdd vss elm_tc
Xbuf x fb fbk rf0 rf1 vbn vdd vss elm_buffer
* R_B = eight RU in parallel (~139 ohm at tt), same unit as R_L and R_F so gm*R tracks; body
* to vss. Eight, for the bias's four-unit core (four NU a side at I_u each, design/bias.spice).
XRB1 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB2 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB3 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB4 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB5 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB6 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB7 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
XRB8 rba rbb vss sky130_fd_pr__res_high_po_2p85 l=8.5
.ends elm_core
