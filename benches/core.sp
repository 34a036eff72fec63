* core: S11 of the drawn core, R_F code 01
.include ../design/lna.spice
.include lib/amp.spice
* drive the supply and the static pins
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
* R_F code 01: rf0 high, rf1 low
Vrf0 rf0 0 {vdd}
Vrf1 rf1 0 0
* apply the source
Vsrc src 0 dc 0 ac 1
* place the amplifier in its bench
xa src pin vraw en rf0 rf1 outp outn bench_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 10meg 3g
wrdata ac.dat v(src) v(pin) v(outp) v(outn) v(xa.rfin) v(xa.xdut.xopen.xcore.x) v(xa.xdut.xopen.fb)
.endc
.end
