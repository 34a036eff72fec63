* bench_amp: the whole amplifier in its bench
.include port.spice
.include supply.spice
.include mixer.spice

.subckt bench_amp src pin vraw en rf0 rf1 outp outn
xs vraw 0 vdd vss bench_supply
xp src pin rfin 0 bench_port
xdut rfin outp outn rf0 rf1 en vdd vss elm_lna
xm outp outn 0 bench_mixer
.ends bench_amp
