* ac: gain and S11 of the whole amplifier
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
* drive the supply and the static pins
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
* apply the source
Vsrc src 0 dc 0 ac 1
* place the amplifier in its bench
xa src pin vraw en rf0 rf1 outp outn bench_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* no device inside a drawn leaf is probed: extraction renumbers them
let bias_irb_mv = 1e3*(v(xa.xdut.xopen.rba) - v(xa.vss))
let idd_ma = 1e3*i(v.xa.xs.vidd)
print bias_irb_mv idd_ma
ac dec 200 10meg 3g
* write the port, the outputs, and the core's input, x and fb
wrdata ac.dat v(src) v(pin) v(outp) v(outn) v(xa.rfin) v(xa.xdut.xopen.xcore.x) v(xa.xdut.xopen.fb)
.endc
.end
