* bias_loop: margin of the bias's drain-equalising loop
.include ../design/lna.spice
.include lib/port.spice
.include lib/supply.spice
.include lib/mixer.spice
.param rfsel=1
.param vinj=1 iinj=0
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vsrc src 0 dc 0
xs vraw 0 vdd vss bench_supply
xp src pin rfin 0 bench_port
xdut rfin rfin a b outp outn rf0 rf1 en vdd vss elm_lna_open
xm outp outn 0 bench_mixer
Vt b a dc 0 ac {vinj}
It 0 b dc 0 ac {iinj}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
wrdata bias_v.dat v(a) v(b)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 10g
let i_ab = -i(vt)
wrdata bias_i.dat i_ab
.endc
.end
