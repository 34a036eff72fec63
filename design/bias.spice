* elm_bias: constant-gm bias
.subckt elm_bias en rba vbp vbn lpo lpi vdd vss

* beta multiplier core
* Four NU against eight, each its own instance, so the pair's offset averages over separate
* mismatch draws; I*R_B is only tens of mV at the unit's density.
* M1, four NU, diode: sets vbn
XM1A  vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1B  vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1C  vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM1D  vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* M2, eight NU on rba, the 1:2 ratio
XM2A  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2B  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2C  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2D  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2E  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2F  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2G  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM2H  d2  vbn rba vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58
* P1, P2: four PU a side, 1:1 mirror on lpi
XP1A  vbn lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1B  vbn lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1C  vbn lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1D  vbn lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2A  d2  lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2B  d2  lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2C  d2  lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2D  d2  lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* drain-equalising amplifier
* lpo rises with v(d2) - v(vbn), and a higher lpi lowers the mirror current, so the loop through
* lpo and lpi (joined one level up) is negative feedback.
* MA, MB: a tenth of NU, so the loop needs only a few pF of compensation; no tail, since the
* input common mode is only V_GS(NU)
XMA   na  d2  vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB   lpo vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98
* PA, PB: a tenth of PU, so the balanced output sits near the mirror's gate voltage
XPA   na  na  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB   lpo na  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CO: dominant pole at lpi, a MOS cap to vdd so the mirror's V_SG holds under supply steps
* Short fingers, four a device: V_SG sits only tens of mV over V_T, so a long finger's channel
* resistance (not in the models) would put a zero under the loop's crossing.
XCOA  vdd lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; channel ~1 kohm (V_ov ~50 mV; 0.6-2.8 kohm over the corners)
XCOB  vdd lpi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2.5 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; channel ~1 kohm (V_ov ~50 mV; 0.6-2.8 kohm over the corners)

* vbp output
* half an NU sinks I_u/2
XM3   vbp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58
* half a PH, diode: vbp is the gate voltage of the head unit PH (four PU fingers) at I_u
XP3   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable inverter, minimum logic devices
XINVN enb en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP enb en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* start-up
* While the core is off, vbn is low, sx is held high and MSTART pulls the mirror gates down.
* weak long pull-up of sx, on only while en is high
XMSU_PU  sx  enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* senses vbn, trips at a few percent of I_u
XMSU_SEN sx  vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slews CO in tens of ns; long L keeps its off leakage small
XMSTART  lpi sx  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable, every current off while en is low
XOFF_LPI lpi en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_LPO lpo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_VBP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_VBN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_D2  d2  enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF_SX  sx  enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends elm_bias
