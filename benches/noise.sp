* noise: noise figure of the whole amplifier
* The port resistor is noiseless, so the post code holds the source at 290 K at every corner.
* The trailing 1 lists every source's share in the noise1 plot.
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
noise v(outp,outn) vsrc dec 50 100meg 2g 1
setplot noise1
wrdata noise.dat inoise_spectrum
wrdata noise_dev.dat all
.endc
.end
