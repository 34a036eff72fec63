* ELM Broadband bench: startup - 1 us supply ramp, then en low and high again
*
* Supply 0 -> vdd in 1 us from t = 0 with en following it; en low at 10 us, high
* at 12 us; the IP's own supply current (the stand-in mixer has its own source)
* is written with v(vsup) and v(en). python3 -m elm.post startup: settle_us, the
* worse of the settling times (5 %) after the ramp and after en rises, reading
* 1000 when the settled current is under a tenth of the supply-current budget
* (a dead bias; design review R5) or differs by 2 % between the two (DR7);
* power_mw, settled.
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
Vsup vsup 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd})
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vsrc src 0 dc 0
xa src pin vsup en rf0 rf1 outp outn bench_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vsup) v(en) i(v.xa.xs.vidd)
tran 2n 20u 0 10n uic
let i_vdd = i(v.xa.xs.vidd)
wrdata startup.dat v(vsup) v(en) i_vdd
.endc
.end
