* The cells of bench model (shortened: tests/test_modelbench.py)
.subckt elm_tc in x vbp vdd vss
.ends elm_tc
.subckt elm_core in fbk fb rf0 rf1 vbp vbn rba rbb vdd vss
Xtc in x vbp vdd vss elm_tc
.ends elm_core
