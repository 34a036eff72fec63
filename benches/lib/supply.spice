* bench_supply: supply bond wires and ammeters
.subckt bench_supply vraw gnd vdd vss
* vdd bond wire, 1.0 nH, Q 20 at 1 GHz
Lvdd vraw bd1 1n
Rvdd bd1 bd2 0.314
* ammeters on the IP's own supply
vidd bd2 vdd 0
viss vss bs2 0
* vss bond wire, 0.5 nH, Q 20 at 1 GHz
Rvss bs2 bs1 0.157
Lvss bs1 gnd 0.5n
.ends bench_supply
