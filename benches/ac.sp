* ELM Broadband bench: ac - whole amplifier, .ac 10 MHz to 3 GHz, R_F code {rfsel}
*
* Figures (python3 -m elm.post ac, from ac.dat): gain_min_db (pin to differential
* output, lowest over 0.2-1 GHz), gain_500_db, s11_max_db (0.2-0.8 GHz),
* s11_1g_db, s11_band_max_db (0.2-1 GHz). S11 = 2 v(pin)/v(src) - 1.
* Printed here: the balun's DC currents (design review DR2), the bias unit's
* current (M1's four units in elm_bias, which stays a schematic, over four) and its I*R_B, the voltage
* across R_B that sets gm (design review R4), and the IP's supply current.
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vsrc src 0 dc 0 ac 1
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
wrdata ac.dat v(src) v(pin) v(outp) v(outn)
.endc
.end
