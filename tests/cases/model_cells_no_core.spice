* The cells of bench model without elm_core (tests/test_modelbench.py)
.subckt elm_bias en rba rbb vbp vbn lpo lpi vdd vss
.ends
