# R_F codes, code 11's ratio written as text

[[code]]
pins = "00"
branches = "base only"
rf_ohm = 1110
resistor_ratio = 2.00
ratio = 1.92
note = "highest, loop still closed"

[[code]]
pins = "01"
branches = "base || branch 0"
rf_ohm = 555
resistor_ratio = 1.00
ratio = 1.00
note = "default, ~50*(1+A)"

[[code]]
pins = "10"
branches = "base || branch 1"
rf_ohm = 370
resistor_ratio = 0.667
ratio = 0.69
note = "low"

[[code]]
pins = "11"
branches = "base || both"
rf_ohm = 278
resistor_ratio = 0.500
ratio = "0.53"
note = "lowest"
