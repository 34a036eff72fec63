* tran: power-up, re-enable, then a 500 MHz tone
* A small tone on large DC levels passes the error control at coarse steps, so a 5 GHz
* sine on an RC of its own holds the step to tens of ps over the measured window only.
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
.param emf={sqrt(8*50*1e-3*pwr(10,-40/10))}
* drive the supply and the static pins
Vsup vraw 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0 3.5u 0 3.51u {vdd})
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
* apply the source
Vsrc src 0 dc 0 sin(0 {emf} 500meg 7u)
* place the amplifier in its bench
xa src pin vraw en rf0 rf1 outp outn bench_amp
* step control for the measured window (bench elements, on nodes of their own)
Vstep stp 0 dc 0 sin(0 1 5g 6.95u)
Rstep stp stc 1k
Cstep stc 0 0.1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pin) v(outp) v(outn)
tran 2n 7.1u 0 2n uic
wrdata tran.dat v(pin) v(outp) v(outn)
.endc
.end
