* headroom: DC operating point and the stack's margins
* Mh and Mp sit inside the extracted core, whose devices are renumbered, so each V_DSAT is read
* from a one-finger replica held at that device's voltages. The core's inner nets carry their
* extracted names (xcore.xtc_hs), so a run on the schematic fails rather than read another node.
* res_xhigh_po can give a false operating point of hundreds of volts, so a node off the rails
* turns every margin into -1000 mV.
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vsrc src 0 dc 0
xa src pin vraw en rf0 rf1 outp outn bench_amp
* replica of the head device (bench element): V_SG and V_SD copied from Mh
Erep_s rep_s 0 xa.vdd 0 1
Erep_d rep_d 0 xa.xdut.xopen.xcore.xtc_hs 0 1
xrep rep_d xa.xdut.xopen.vbp rep_s rep_s sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* replica of Mp (bench element): V_SG and V_SD copied from Mp, body on its source
Erepp_s repp_s 0 xa.xdut.xopen.xcore.xtc_hs 0 1
Erepp_d repp_d 0 xa.xdut.xopen.xcore.x 0 1
xrepp repp_d xa.xdut.xopen.xcore.xtc_gp repp_s repp_s sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
.control
set num_threads=1
op
let vdd_ip = v(xa.vdd) - v(xa.vss)
let vsd_mh = v(rep_s) - v(rep_d)
let vdsat_mh = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let head_margin_mv = 1e3*(vsd_mh - vdsat_mh)
let vsd_mp = v(repp_s) - v(repp_d)
let vdsat_mp = abs(@m.xrepp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mp_margin_mv = 1e3*(vsd_mp - vdsat_mp)
let x_ip = v(xa.xdut.xopen.xcore.x) - v(xa.vss)
let stack_spare_mv = 1e3*(vdd_ip - (x_ip + vdsat_mp + 0.1 + vdsat_mh + 0.05))
let v_rfin = v(xa.rfin)
let v_x = v(xa.xdut.xopen.xcore.x)
let v_hs = v(xa.xdut.xopen.xcore.xtc_hs)
let v_gp = v(xa.xdut.xopen.xcore.xtc_gp)
let v_gn = v(xa.xdut.xopen.xcore.xtc_gn)
let v_ptap = v(xa.xdut.xopen.xcore.xtc_ptap)
let v_pr = v(xa.xdut.xopen.xcore.xtc_pr)
let v_gsf = v(xa.xdut.xopen.xcore.xbuf_gsf)
let v_fb = v(xa.xdut.xopen.fb)
let v_vbp = v(xa.xdut.xopen.vbp)
let v_vbn = v(xa.xdut.xopen.vbn)
let v_outp = v(outp)
let v_outn = v(outn)
let idd_ma = 1e3*i(v.xa.xs.vidd)
let vhi = vdd_ip + 0.1
let nbad = 0
let nbad = nbad + (v_rfin gt vhi) + (v_rfin lt -0.1)
let nbad = nbad + (v_x gt vhi) + (v_x lt -0.1)
let nbad = nbad + (v_hs gt vhi) + (v_hs lt -0.1)
let nbad = nbad + (v_gp gt vhi) + (v_gp lt -0.1)
let nbad = nbad + (v_gn gt vhi) + (v_gn lt -0.1)
let nbad = nbad + (v_ptap gt vhi) + (v_ptap lt -0.1)
let nbad = nbad + (v_pr gt vhi) + (v_pr lt -0.1)
let nbad = nbad + (v_gsf gt vhi) + (v_gsf lt -0.1)
let nbad = nbad + (v_fb gt vhi) + (v_fb lt -0.1)
let nbad = nbad + (v_vbp gt vhi) + (v_vbp lt -0.1)
let nbad = nbad + (v_vbn gt vhi) + (v_vbn lt -0.1)
let nbad = nbad + (v_outp gt vhi) + (v_outp lt -0.1)
let nbad = nbad + (v_outn gt vhi) + (v_outn lt -0.1)
if nbad > 0
  let head_margin_mv = -1000
  let mp_margin_mv = -1000
  let stack_spare_mv = -1000
end
print vdd_ip vsd_mh vdsat_mh head_margin_mv vsd_mp vdsat_mp mp_margin_mv stack_spare_mv idd_ma
print v_rfin v_x v_hs v_gp v_ptap v_pr v_gn v_gsf v_fb v_vbp v_vbn v_outp v_outn
.endc
.end
