* ELM Broadband bench: tran - the whole amplifier from power-up, amplifying
*
* Supply ramps 0 -> vdd in 1 us with en following it; en goes low at 3 us and
* high again at 3.5 us; a -40 dBm (available) 500 MHz tone starts at 7 us, 3.5 us
* after the re-enable. The gain from the pin to the differential output is read
* over the last 20 ns (python3 -m elm.post tran): gain_db. A small tone on
* large DC levels would pass the simulator's error control at coarse steps, so
* from 6.95 us a 1 V, 5 GHz sine on an RC of its own (Vstep, Rstep, Cstep;
* bench elements that touch nothing of the IP) holds the step to a few tens of
* ps by its own truncation error; before it the step is at most 2 ns
* (power-up, en off and on). Holding 40 ps over the whole 7.1 us took 18
* minutes a corner with the extracted core (doc/failures.md).
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
.param emf={sqrt(8*50*1e-3*pwr(10,-40/10))}
Vsup vraw 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0 3.5u 0 3.51u {vdd})
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vsrc src 0 dc 0 sin(0 {emf} 500meg 7u)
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
