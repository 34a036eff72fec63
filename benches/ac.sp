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
let balun_cg_ma = 1e3*@m.xa.xdut.xopen.xbalun.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
let balun_cs_ma = 1e3*@m.xa.xdut.xopen.xbalun.xmcs.msky130_fd_pr__nfet_01v8_lvt[id]
let bias_iu_ua = 0.25e6*(@m.xa.xdut.xopen.xbias.xm1a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xdut.xopen.xbias.xm1b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xdut.xopen.xbias.xm1c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xa.xdut.xopen.xbias.xm1d.msky130_fd_pr__nfet_01v8_lvt[id])
let bias_irb_mv = 1e3*(v(xa.xdut.xopen.rba) - v(xa.xdut.xopen.rbb))
let idd_ma = 1e3*i(v.xa.xs.vidd)
print balun_cg_ma balun_cs_ma bias_iu_ua bias_irb_mv idd_ma
ac dec 200 10meg 3g
* write the port, the outputs, and the core's input, x and fb
wrdata ac.dat v(src) v(pin) v(outp) v(outn) v(xa.rfin) v(xa.xdut.xopen.xcore.x) v(xa.xdut.xopen.fb)
.endc
.end
