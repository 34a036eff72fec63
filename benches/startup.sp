* startup: supply ramp, then en low and high again
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
* drive the supply and the static pins
Vsup vsup 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1u {vdd} 10u {vdd} 10.01u 0 12u 0 12.01u {vdd})
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
* apply the source
Vsrc src 0 dc 0
* place the amplifier in its bench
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
