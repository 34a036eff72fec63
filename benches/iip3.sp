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
* The step is held to 40 ps, within the 98 ps that the FFT's grid of 8192 points in 200 ns
* allows. The record stays 300 ns: the FFT takes its last 200 ns, and the first 100 ns let
* fb's DC settle after the tones start, which the balun sides' split figures need at ss_cold.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
tran 40p 300n 0 40p
wrdata iip3_1.dat v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
alterparam pdbm=-34
reset
save v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
tran 40p 300n 0 40p
wrdata iip3_2.dat v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
.endc
.end
