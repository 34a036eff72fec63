* wiring test netlist with an unparsed value
.subckt cell in x vss
C0 g vss 100q
.ends
