* The cells of bench model (shortened: tests/test_modelbench.py)
* elm_core, extracted by Magic
.subckt elm_core in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
X0 in xtc_gn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends
.subckt elm_bias en rba rbb vbp vbn lpo lpi vdd vss
.ends
