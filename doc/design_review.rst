# Review table

The project's own record of the faults found in the plan, each with the test
or run that covers it and its latest result. DR1-DR11 are the first review
round (by reading, before any circuit); SR1 is a case from a second review of
the plan; R1-R8 were found on the first circuit and R9-R13 on the revised
plan, M1-M2 while building the model, R19-R23 in the review of the plan for
the margins. "Latest result" names the run and its view: since the core is drawn,
every whole-amplifier bench simulates the extracted core with the bias and
the balun as schematics.

| id | finding | covered by | latest result |
|---|---|---|---|
| DR1 | The transconductor stack did not fit 1.7 V | `headroom` bench (head margin from a replica head device, R9), row head_margin at ss_cold; the DC table at all five corners in the README (`make dc`) | met: 236 mV at ss_cold (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core); DC table at five corners in the README |
| DR2 | The balun was DC-coupled to fb | both balun inputs AC-coupled in design/balun.spice; the `ac` bench prints the balun's DC currents (balun_cg_ma, balun_cs_ma); gain rows and the gain spread goal at every corner | met: gain 26.1 dB worst (ss_hot), gain_500 spread 2.55 dB against 3 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| DR3 | The balun budget could not close | balun rebuilt for IIP3 on bias units with R-unit degeneration (CG 20 NU behind RU/8, CS 18 NU on RU/12 returned on chip, loads RU/4; CG 1.61 mA and CS 1.84 mA at tt, `ac` bench of the whole run: design/balun.spice, doc/failures.md IIP3 attempts 2-5); rows nf and iip3; the `noise` bench prints the balun's part of F - 1 | open: nf 4.32 dB at ss_hot, iip3 -12.90 and -12.74 dBm at ss_cold and ss_hot (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core; signoff/pending); the balun's part of F - 1 at 1 GHz, ss_hot, 0.27 (`noise` bench, signoff sim, extracted) |
| DR4 | fb had no room to swing | fb at about 0.7 V (0.67-0.75 V at the five corners, `make dc`), R_F array behind a series MIM and held at 0 V; row iip3 at every corner with its IM3 slope check (elm/iip3.py); the `iip3` bench prints the core's own figure at fb | iip3 met at tt, ff_cold, ff_hot (-11.56, -10.90, -11.05 dBm), missed at ss_cold and ss_hot; every IM3 slope within 3 +- 0.3 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| DR5 | A is not a ratio of like parts if g_o loads x | the g_o share of the x load measured and stated beside R_L in design/transconductor.spice (not the plan's third: R6); goal gain_500_spread_db; the model's g_o share per corner (`model` bench, go_share_pct, from Y_x at 500 MHz less 1/R_L, R_L from R_B) | spread 2.55 dB against 3 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core); model g_o share 78.7 % tt, 72.6 ss_cold, 78.6 ss_hot, 78.6 ff_cold, 83.8 ff_hot (whole run of 2026-12-23, `signoff run signoff/elm.toml`, model, core extracted): not a third (R6) |
| DR6 | The noise source was not at 290 K | noiseless port (benches/lib/port.spice) and F = 1 + inoise^2/(4k 290 K 50 ohm) (elm/noise.py); tests/test_noise.py and tests/test_port_noise.py: a matched 50 ohm load through the bench's own port reads 10 log10(1 + T/290) at -40, 27 and 85 C in ngspice | pytest: passes |
| DR7 | The start-up bench passed a dead bias | static en-gated start-up in design/bias.spice; `startup` bench reads 1000 for a settled current under a tenth of the supply-current budget (R5) or a 2 % mismatch between ramp and enable (elm/settle.py, tests/test_settle.py, tests/test_post.py); the stand-in mixer on its own supply; `tran` measures after re-enable. [[fault]] bias_startup_device_missing (the start-up device left out) must fail the startup row | met: startup 1.51 us worst (ss_cold), function 26.3 dB worst (ss_hot); the fault was caught (startup read 1000 at tt and three more corners) (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| DR8 | The R_F code map could not be built | codes 00 highest (base branch), 01 default, 10 low, 11 lowest in design/buffer.spice; row loop_pm at rfsel 0-3; the ac and noise benches at each code and corner (`make codes`) in doc/datasheet.md's per-code table | met: 58.5 deg worst (ss_cold, code 11), 64 deg or more at the other corners (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core). Per code at tt (`make codes` of 2026-12-23, signoff sim, extracted core; code 01 equal to the whole run's): gain 28.2, 27.6, 27.0, 26.4 dB and S11 over 0.2-0.8 GHz -8.5, -16.0, -14.4, -10.2 dB for 00, 01, 10, 11; NF over the band 3.06 to 4.05 dB at tt. Only code 01 is held to the limits |
| DR9 | The loop can oscillate with a shorted or inductive source | `stability` bench: least margin over pin open, shorted and 10 nH shunt; the margin is 0 where the loop passes beyond -1 (elm/stability.py, tests/test_stability.py) | met: least over all conditions, codes and crossings 58.5 deg at ss_cold, code 11 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| DR10 | A capacitor across R_F was counted at its face value | no capacitor across R_F other than the array's own parasitics; in the drawing fb is kept off `in` and the couplers (R8); rows s11, s11_1g and nf at every corner | s11 -12.84 dB worst (ff_hot) and s11_1g -11.19 dB worst (ff_hot), met; nf 4.32 dB at ss_hot, missed (signoff/pending) (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| DR11 | The loop has a low-frequency crossing too | `stability` bench sweeps from 10 kHz and takes the least margin over every unity crossing | met: the pin-open low crossing sets the worst margin, 58.5 deg at ss_cold, code 11 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| SR1 | A missing or wrong R_F setting (e.g. rf1's switch gate wired to vss) passes every row: codes 10 and 11 repeat 00 and 01 | each code's ratio to code 01 stated beside the array (design/buffer.spice); the `stability` bench measures the impedance into the open fbk node at its code and at code 01; the project's own row rf_code_map (signoff/elm.toml) holds it within 10 % at every corner and code; [[fault]] rf1_switch_gate_to_vss (the gate on vss in the schematic and in the drawing; the fault rebuilds the layout) must fail rf_code_map | met: 3.6 % worst (ff_cold, code 11); the fault was caught (179.1 % at ss_cold, code 10) (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| R1 | IIP3 was lost in the balun; the core alone had no margin at ss_cold | the CG side's mechanism found node by node (its own 10 MHz difference current on a current-source sink behind a 40 pF coupler) and mended; both balun sides degenerated with R units (doc/failures.md IIP3 attempts 2-5); the `iip3` bench prints the core's figure at fb and each balun side's, pin-referred (elm/iip3.py, tests/test_iip3_split.py) | open: iip3 -11.56 tt, -12.90 ss_cold, -12.74 ss_hot, -10.90 ff_cold, -11.05 ff_hot dBm (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core; signoff/pending); core at fb -11.1 dBm at ss_cold and -12.1 at ss_hot (schematic, `iip3` bench with --schematic) |
| R2 | NF missed at the hot corners: the transconductor's drain noise | Mn and its head widened 1.8x (63 units, same density), Mp's gate tap lowered for the head's room, R_L one RU, the balun's CS returned on chip, the supply decap 200 pF (design/transconductor.spice, design/balun.spice, design/lna.spice; doc/failures.md NF attempts 1-9, S11 attempts 1-3); the `noise` bench prints the parts of F - 1 at 500 MHz by block, and by core device on the schematic (elm/noise.py, tests/test_noise_shares.py) | open: nf 3.38 tt, 3.00 ss_cold, 4.32 ss_hot, 2.44 ff_cold, 3.78 ff_hot dB (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core; signoff/pending; 4.64 dB at ss_hot in the first circuit); F - 1 at 1 GHz at ss_hot 1.65: core 1.28, balun 0.27 (`noise`, signoff sim, extracted) |
| R3 | The low loop crossing kept 43.7 deg at ss_cold, code 11 | dominant follower corner raised (Rgs ~6.8 kohm, ~9 MHz, design/buffer.spice); `stability` bench at rfsel 0-3 and five corners | met: 58.5 deg worst (ss_cold, code 11) (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| R4 | The bias's gm*R product rode on a 50 mV difference | bias core of four units a side, each its own instance (M1 four NU, M2 eight NU, mirrors four PU a side; R_B eight RU: design/bias.spice, design/core.spice); the `ac` bench prints the bias unit's current (bias_iu_ua), I*R_B and the supply current at every sample; rows s11_mismatch and gain_mismatch | met: over 30 samples the bias unit current 75.4-99.5 uA (87.0 nominal, 1 sigma 7.6 %; the one-unit core gave 45-140 uA, 23 %), the worst sample's gain 26.69 dB and S11 -14.98 dB (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core); the +-5 % on gm*R itself is not printed on the extracted core |
| R5 | The dead-bias threshold sat 4 % under the live ss_cold current | a dead bias judged against a tenth of the supply-current budget (1.35 mA; elm/post.py), known-answer tests with a live 4.6 mA corner and a 0.17 mA dead one (tests/test_settle.py) | met: the least live current 7.1 mA (ss_cold) reads its settling time, 1.51 us; the start-up fault still reads 1000 at tt (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| R6 | DR5's stated fix was not held | the g_o share measured at every corner (gds of Mn and Mp from .op against R_L's resistance, the `ac` bench's schematic deck with probes added) and stated beside R_L in design/transconductor.spice | 77.8 % tt, 71.5 % ss_cold, 77.1 % ss_hot, 78.2 % ff_cold, 83.2 % ff_hot with R_L of one RU (schematic); the model bench reads 78.7, 72.6, 78.6, 78.6, 83.8 % on the extracted core (whole run of 2026-12-23, `signoff run signoff/elm.toml`): still above a third; the spread goal keeps 0.45 dB (2.55 dB, whole run, extracted) |
| R7 | The resistor unit and the large MIMs could not be drawn as netlisted | RU = res_high_po w 2.85 um (a kit width), l 8.5 um, in every block; every core MIM over 30 x 30 um an array of 30 x 30 um units (25 x 25 for the follower's coupler); LVS of the drawn core | met: LVS matches (`signoff run signoff/elm_core.toml` of 2026-12-23, PASS) |
| R8 | The layout can put a capacitor across R_F | fb routed at the bottom of the channel, three vss tracks from `in`, and over no coupler (layout/core.tcl); rows core_s11 and s11_1g on the extracted core; [[fault]] layout_fb_over_input_coupler (fb drawn as a wide metal5 strap over the input couplers) must fail core_s11 | met: core_s11 -12.84 dB worst (ff_hot), the fault caught, DRC and LVS passing on it (`signoff run signoff/elm_core.toml` of 2026-12-23) |
| R9 | Device probes inside the core stop working once it is extracted | no @m probe inside elm_core: the `headroom` bench reads V_DSAT from a replica head device in the bench (gate on vbp, source and drain held at the IP's vdd and the core's hs) and names the core's inner nets as the extracted core does; the noise shares by block work on both views | met: head margin 236.03 mV at ss_cold on the extracted core and on the schematic alike (signoff sim, both views, before the S11 repair); 236.0 mV in the whole run of 2026-12-23 (extracted); `make dc` runs on the extracted core; the `model` bench takes every parameter from the core's ports and its named nets x, gn, gp on the extracted core (no @m probe), model_nf met at every corner, 0.037 dB worst (whole run of 2026-12-23, `signoff run signoff/elm.toml`) |
| R10 | Doubling gm broke the input capacitance and S11 at 1 GHz | Mn only widened (1.8x), Mp kept; capacitance per mS tallied beside the couplers in design/transconductor.spice; rows s11 and s11_1g at five corners, core_s11 on the drawn core | met: s11 -12.84 dB worst (ff_hot), s11_1g -11.19 dB worst (ff_hot) (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core); core_s11 the same figures |
| R11 | The IIP3 budget did not add up | budget referred to the pin: core >= -8, each balun side >= -5, whole >= -9.8 dBm; the `iip3` bench prints each part | open: the core at fb -8.8 to -12.1 dBm, the balun sides -3.3 to -8.7 dBm (schematic, `iip3` with --schematic); whole -10.90 to -12.90 dBm (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| R12 | Start-up settling was set by a coupler time constant | Mp kept at its size; the dominant follower corner raised rather than the others lowered; the gn clamp made low-threshold (design/transconductor.spice); `startup` at every corner | met: 1.51 us worst (ss_cold), 1.09-1.50 us elsewhere, under the 3 us target (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core) |
| R13 | More stack current raises the g_o share and the gain spread | R_L scaled with the current (two RU), then one RU for S11 and NF on the extracted core (doc/failures.md, S11 attempt 2) | spread 2.55 dB against 3 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, extracted core); g_o share 72.6-83.8 % (the model's per corner, same run; R6) |
| R19 | The stack has about 20 mV to spare at ss_hot_rclow, and more pair current wants it | the stack's sum x + V_DSAT(Mp) + 0.1 V + V_DSAT(Mh) + 0.05 V from operating points (scratch copies of the `headroom` deck at ss_hot_rclow, tools/joint_decks.py), a constraint of the joint study (tools/nf_reach.py) | +22 mV as drawn, -70 mV with the head at 1.25x and Mn narrowed to hold gm (doc/nf_reach.md, extracted core, 2026-12-23): no pair current can be added without the head tap and density of R16 |
| R20 | The pair and the balun spend the same power | power at tt from operating points (the unchanged circuit 21.6 mW; the balun at 1.5x +3.1 mW, the head at 1.25x +1.7 mW; scratch copies of the `noise` deck at tt), a constraint of the joint study | every point of the study's table is priced; the best point spends nothing (21.6 mW) (doc/nf_reach.md) |
| R21 | A larger balun loads fb and lowers the core's intercept | `iip3` scratch runs at ss_cold and ss_hot with the balun at 1.33x and 1.5x, at 1.3x degeneration, and with a linear load on fb alone (tools/nf_reach_data.toml); every balun point of the study judged on IIP3 as well as NF | core -11.42 -> -12.93 (1.33x) and -13.61 dBm (1.5x) at ss_cold, -11.93 -> -12.58 and -12.91 at ss_hot; the linear load explains 1.25 of the 1.51 dB at 1.33x (doc/nf_reach.md, extracted core, 2026-12-23) |
| R22 | The IIP3 budget did not add up to its own whole | the rule 1/whole = 1/core + (1/CG + 1/CS)/2 in mW in tools/nf_reach.py, with known answers (unequal parts in both orders, the halving of the sides; tests/test_nf_reach.py); the joint study over pair size, pair current, R_L, the balun's current and degeneration and C_in | open: no point of 216 meets NF <= 3.9 dB with IIP3 >= -11.5 dBm, none meets 4.0 dB with -12 dBm; best point NF 4.40 dB, IIP3 -11.48 and -12.03 dBm (study); scratch decks at that point NF 4.45 dB at ss_hot, IIP3 -11.52 dBm at ss_cold and -11.96 at ss_hot (doc/nf_reach.md, extracted core, 2026-12-23) |
| R23 | R15's NF credit counted capacitance that no redraw can move | C_in is a knob of the joint study, at most 0.14 pF off | worth 0.07-0.08 dB of NF at ss_hot and about 0.8 dB of S11 at ff_hot on the model (doc/nf_reach.md, 2026-12-23); the scratch decks took it off as an ideal negative capacitance, so no redraw has shown it |
| M1 | The model's input network took the R_F array's body capacitance across R_F: the first cut of elm/model.py read S11 3-4 dB above the transistors' at tt while NF agreed (doc/failures.md, Model) | the array as R_F with its capacitance to ground at each end, fitted to the impedance into fbk (tests/test_modelbench.py: the fit recovers known R_F, C_e, C_F); model.log of each corner compares model and transistors over the band | S11 within 1.5 dB, NF within 0.06 dB, gain within 0.4 dB over 0.2-1 GHz at tt; model_nf 0.022-0.038 dB at the five corners (whole run of 2026-12-23, `signoff run signoff/elm.toml`, core extracted) |
| M2 | A slip in the circuit must move the model | the model's parameters come from block runs of the circuit, never from the design's text; [[fault]] ccp_to_mn_gate (Mp's coupler on Mn's gate, schematic and drawing) against the row model_nf_500; a negative gate divider is allowed and the loop is checked for negative feedback (model.check_loop, tests/test_model.py) | caught: model NF at 500 MHz 5.43 dB at ss_hot, 4 of 5 corners over 4.0 (whole run of 2026-12-23, `signoff run signoff/elm.toml`, faults) |
| R14 | The core's own intercept misses at the slow corners, and its mechanism was not known | doc/core_im3.md (`make im3split`, tools/im3_split.py): scratch copies of the `iip3` bench's deck with one part linearised or held at a time, the IM3 at fb compared as pin-referred phasors; the pair's current at fixed gm_n and its density | open: core at fb -11.45 dBm at ss_cold and -11.95 at ss_hot (scratch copies, -40 dBm, extracted core, 2026-12-23). Largest mechanism at ss_hot the pair's output conductance over x's swing, mostly Mp's (0.71 of the product); at ss_cold the follower Msf's own V_GS curvature (0.69); the pair's gm curvature under 0.1 at both. 1.2x the stack current at the same gm_n: -0.26 and -0.38 dB; Mp's V_SD +38 mV: +0.17 and +0.71 dB |
