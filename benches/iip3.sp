* iip3: two-tone intercept at 500 and 510 MHz
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
* peak EMF for P available per tone: sqrt(8 * 50 ohm * 1 mW * 10^(P/10))
.param pdbm=-40
.param emf={sqrt(8*50*1e-3*pwr(10,pdbm/10))}
* drive the supply and the static pins
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
* apply the source
Vt1 src mid dc 0 sin(0 {emf} 500meg)
Vt2 mid 0 dc 0 sin(0 {emf} 510meg)
* place the amplifier in its bench
xa src pin vraw en rf0 rf1 outp outn bench_amp
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
tran 10p 300n 0 10p
wrdata iip3_1.dat v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
alterparam pdbm=-34
reset
save v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
tran 10p 300n 0 10p
wrdata iip3_2.dat v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
.endc
.end
