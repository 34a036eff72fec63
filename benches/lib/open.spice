* bench_open: the amplifier with its R_F loop open
.include supply.spice
.include mixer.spice

.subckt bench_open a b pin vraw en rf0 rf1
xs vraw 0 vdd vss bench_supply
* input bond wire and pad, as bench_port
Lbw pin bw 1n
Rbw bw b 0.314
Cpad b 0 200f
* fbk (a) returns the loop's signal, rfin (b) receives it
xdut b a lp lp outp outn rf0 rf1 en vdd vss elm_lna_open
xm outp outn 0 bench_mixer
.ends bench_open
