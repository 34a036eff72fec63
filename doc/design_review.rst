Design review
=============

This is the project's record of the faults found in the plan and in each
circuit, with the fix (or the reason for none), the test or run that covers
each, and its latest result. DR1-DR11 are the first review round, by
reading, before any circuit. SR1 is a case from a second review of the plan.
R1-R8 were found on the first circuit, R9-R13 on the revised plan, M1 and M2
while building the model, and R14-R23 on the drawn core and the model, with
the revised plan for the margins. Severity is high where a locked row or a
part could fail, medium where a margin or a record is at stake, and low for
a record alone. Since the core is drawn, every whole-amplifier bench
simulates the extracted core with the bias and the balun as schematics, and
each result names its run and view.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 30 33

   * - id
     - failing case
     - severity
     - fix, and the test or run that covers it
     - latest result
   * - DR1
     - The transconductor stack did not fit 1.7 V
     - high
     - ``headroom`` bench (head margin from a replica head device, R9), row head_margin at ss_cold; the DC table at all five corners in the README (``make dc``)
     - met: 176 mV at ss_cold, with the head at a quarter of the unit's density and the tracking tap (R16) (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); DC table at five corners in the README
   * - DR2
     - The balun was DC-coupled to fb
     - high
     - both balun inputs AC-coupled in design/balun.spice; the ``ac`` bench prints the balun's DC currents (balun_cg_ma, balun_cs_ma); gain rows and the gain spread goal at every corner
     - met: gain 23.3 dB worst (ss_cold), gain_500 spread 1.70 dB against 3 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - DR3
     - The balun budget could not close
     - high
     - balun rebuilt for IIP3 on bias units with R-unit degeneration (CG 20 NU behind RU/6, CS 18 NU on RU/9 returned on chip, loads RU/4 on the CG and RU/5 on the CS: design/balun.spice, doc/failures.md IIP3 attempts 2-9); rows nf and iip3; the ``noise`` bench prints the balun's part of F - 1
     - iip3 met at every corner; nf open, 4.36 dB at ss_hot (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core; signoff/pending); the balun's part of F - 1 at 500 MHz 0.16 tt, 0.22 ss_hot, 0.23 ff_hot (same run, ``noise`` bench), over its 0.10 budget since its degeneration was raised for IIP3 (R14)
   * - DR4
     - fb had no room to swing
     - high
     - fb at about 0.7 V (0.67-0.75 V at the five corners, ``make dc``), R_F array behind a series MIM and held at 0 V; row iip3 at every corner with its IM3 slope check (elm/iip3.py); the ``iip3`` bench prints the core's own figure at fb
     - met: iip3 -8.73 tt, -11.07 ss_cold, -10.91 ss_hot, -8.37 ff_cold, -9.88 ff_hot dBm; every IM3 slope within 3 +- 0.3 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - DR5
     - A is not a ratio of like parts if g_o loads x
     - medium
     - the g_o share of the x load measured and stated beside R_L in design/transconductor.spice (not the plan's third: R6); goal gain_500_spread_db; the model's g_o share per corner (``model`` bench, go_share_pct, from Y_x at 500 MHz less 1/R_L, R_L from R_B)
     - spread 1.70 dB against 3 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); the model's g_o share 75.2 % tt, 68.3 ss_cold, 76.6 ss_hot, 73.7 ff_cold, 81.0 ff_hot (same run, model, core extracted): not a third (R6)
   * - DR6
     - The noise source was not at 290 K
     - high
     - noiseless port (benches/lib/port.spice) and F = 1 + inoise^2/(4k 290 K 50 ohm) (elm/noise.py); tests/test_noise.py and tests/test_port_noise.py: a matched 50 ohm load through the bench's own port reads 10 log10(1 + T/290) at -40, 27 and 85 C in ngspice
     - pytest: passes
   * - DR7
     - The start-up bench passed a dead bias
     - high
     - static en-gated start-up in design/bias.spice; ``startup`` bench reads 1000 for a settled current under a tenth of the supply-current budget (R5) or a 2 % mismatch between ramp and enable (elm/settle.py, tests/test_settle.py, tests/test_post.py); the stand-in mixer on its own supply; ``tran`` measures after re-enable. [[fault]] bias_startup_device_missing (the start-up device left out) must fail the startup row
     - met: startup 1.47 us worst (ss_hot), function 24.8 dB worst (ss_hot); the fault was caught (startup read 1000 at tt and three more corners) (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - DR8
     - The R_F code map could not be built
     - medium
     - codes 00 highest (base branch), 01 default, 10 low, 11 lowest in design/buffer.spice; row loop_pm at rfsel 0-3; the ac and noise benches at each code and corner (``make codes``) in doc/datasheet.md's per-code table
     - met: 54.7 deg worst (ss_cold, code 11), 60.6 deg or more at the other corners (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); every code's gain, S11 and NF at the five corners in doc/datasheet.md (``make codes`` on the same sources)
   * - DR9
     - The loop can oscillate with a shorted or inductive source
     - high
     - ``stability`` bench: least margin over pin open, shorted and 10 nH shunt; the margin is 0 where the loop passes beyond -1 (elm/stability.py, tests/test_stability.py)
     - met: least over all conditions and codes 54.7 deg at ss_cold, code 11 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); 57.0 deg or more at every crossing (``make crossings`` of 2026-12-23 on commit 7ca147f, extracted core)
   * - DR10
     - A capacitor across R_F was counted at its face value
     - medium
     - no capacitor across R_F other than the array's own parasitics; in the drawing fb is kept off ``in`` and the couplers (R8); rows s11, s11_1g and nf at every corner
     - s11 -14.60 dB worst (ff_hot) and s11_1g -12.96 dB worst (ff_hot), met; nf 4.36 dB at ss_hot, missed (signoff/pending) (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - DR11
     - The loop has a low-frequency crossing too
     - high
     - ``stability`` bench sweeps from 10 kHz and takes the least margin over every unity crossing
     - met: 54.7 deg worst at ss_cold, code 11 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - SR1
     - A missing or wrong R_F setting (e.g. rf1's switch gate wired to vss) passes every row: codes 10 and 11 repeat 00 and 01
     - medium
     - each code's ratio to code 01 stated beside the array (design/buffer.spice); the ``stability`` bench measures the impedance into the open fbk node at its code and at code 01; the project's own row rf_code_map (signoff/elm.toml) holds it within 10 % at every corner and code; [[fault]] rf1_switch_gate_to_vss (the gate on vss in the schematic and in the drawing; the fault rebuilds the layout) must fail rf_code_map
     - met: 2.8 % worst (ff_cold, code 11); the fault was caught (180.6 % at ss_cold, code 10) (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R1
     - IIP3 was lost in the balun; the core alone had no margin at ss_cold
     - high
     - the CG side's mechanism found node by node (its own 10 MHz difference current on a current-source sink behind a 40 pF coupler) and mended; both balun sides degenerated with R units (doc/failures.md IIP3 attempts 2-5); the ``iip3`` bench prints the core's figure at fb and each balun side's, pin-referred (elm/iip3.py, tests/test_iip3_split.py)
     - met: iip3 -8.73 tt, -11.07 ss_cold, -10.91 ss_hot, -8.37 ff_cold, -9.88 ff_hot dBm; the core at fb -9.53 dBm at ss_cold and -10.05 at ss_hot, the balun's sides -4.75/-6.65 (CG/CS) at ss_cold and -3.44/-3.52 at ss_hot (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R2
     - NF missed at the hot corners: the transconductor's drain noise
     - high
     - Mn and its head widened 1.8x (63 units, same density), Mp's gate tap lowered for the head's room, R_L one RU, the balun's CS returned on chip, the supply decap 200 pF (design/transconductor.spice, design/balun.spice, design/lna.spice; doc/failures.md NF attempts 1-9, S11 attempts 1-3); the ``noise`` bench prints the parts of F - 1 at 500 MHz by block, and by core device on the schematic (elm/noise.py, tests/test_noise_shares.py)
     - open: nf 3.48 tt, 3.26 ss_cold, 4.36 ss_hot, 2.60 ff_cold, 3.69 ff_hot dB (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core; signoff/pending; 4.64 dB at ss_hot in the first circuit); F - 1 at 500 MHz at ss_hot 1.35, of which the core 1.08 and the balun 0.22 (same run)
   * - R3
     - The low loop crossing kept 43.7 deg at ss_cold, code 11
     - medium
     - dominant follower corner raised (Rgs ~6.8 kohm, ~9 MHz, design/buffer.spice); ``stability`` bench at rfsel 0-3 and five corners
     - met: 54.7 deg worst (ss_cold, code 11) (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R4
     - The bias's gm*R product rode on a 50 mV difference
     - high
     - bias core of four units a side, each its own instance (M1 four NU, M2 eight NU, mirrors four PU a side; R_B eight RU: design/bias.spice, design/core.spice); the ``ac`` bench prints the bias unit's current (bias_iu_ua), I*R_B and the supply current at every sample; rows s11_mismatch and gain_mismatch
     - met: the worst sample's gain 23.75 dB and S11 -17.13 dB over 30 samples at tt (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); the +-5 % on gm*R itself is not printed on the extracted core
   * - R5
     - The dead-bias threshold sat 4 % under the live ss_cold current
     - medium
     - a dead bias judged against a tenth of the supply-current budget (1.35 mA; elm/post.py), known-answer tests with a live 4.6 mA corner and a 0.17 mA dead one (tests/test_settle.py)
     - met: the least live current (ss_cold) reads its settling time, 1.41 us; the start-up fault still reads 1000 at tt (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R6
     - DR5's stated fix was not held
     - low
     - the g_o share measured at every corner (gds of Mn and Mp from .op against R_L's resistance, the ``ac`` bench's schematic deck with probes added) and stated beside R_L in design/transconductor.spice
     - the model bench reads 75.2, 68.3, 76.6, 73.7, 81.0 % on the extracted core (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core): still above a third; the spread goal keeps 1.30 dB (1.70 dB, same run)
   * - R7
     - The resistor unit and the large MIMs could not be drawn as netlisted
     - high
     - RU = res_high_po w 2.85 um (a kit width), l 8.5 um, in every block; every core MIM over 30 x 30 um an array of 30 x 30 um units (25 x 25 for the follower's coupler); LVS of the drawn core
     - met: LVS matches (``signoff run signoff/elm_core.toml`` of 2026-12-23 on commit e81c623, PASS)
   * - R8
     - The layout can put a capacitor across R_F
     - medium
     - fb routed at the bottom of the channel, three vss tracks from ``in``, and over no coupler (layout/core.tcl); rows core_s11 and s11_1g on the extracted core; [[fault]] layout_fb_over_input_coupler (fb drawn as a wide metal5 strap over the input couplers) must fail core_s11
     - met: core_s11 -14.60 dB worst (ff_hot); the fault caught (-3.32 dB at ff_hot), DRC and LVS passing on it (``signoff run signoff/elm_core.toml`` of 2026-12-23 on commit e81c623)
   * - R9
     - Device probes inside the core stop working once it is extracted
     - high
     - no @m probe inside elm_core: the ``headroom`` bench reads V_DSAT from a replica head device in the bench (gate on vbp, source and drain held at the IP's vdd and the core's hs) and names the core's inner nets as the extracted core does; the noise shares by block work on both views
     - met: the headroom bench reads Mh's and Mp's V_DSAT from replicas in the bench and runs on the extracted core; the ``model`` bench takes every parameter from the core's ports and named nets, model_nf 0.094 dB worst (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R10
     - Doubling gm broke the input capacitance and S11 at 1 GHz
     - high
     - Mn only widened (1.8x), Mp kept; capacitance per mS tallied beside the couplers in design/transconductor.spice; rows s11 and s11_1g at five corners, core_s11 on the drawn core
     - met: s11 -14.60 dB worst (ff_hot), s11_1g -12.96 dB worst (ff_hot) (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); core_s11 the same figures (``signoff run signoff/elm_core.toml`` of 2026-12-23 on commit e81c623)
   * - R11
     - The IIP3 budget did not add up
     - medium
     - budget referred to the pin: core >= -8, each balun side >= -5, whole >= -9.8 dBm; the ``iip3`` bench prints each part
     - met: whole -8.37 to -11.07 dBm; the core at fb -5.74 to -10.05 dBm, the balun's sides -2.22 to -6.65 dBm (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); the budget restated by R22
   * - R12
     - Start-up settling was set by a coupler time constant
     - medium
     - Mp kept at its size; the dominant follower corner raised rather than the others lowered; the gn clamp made low-threshold (design/transconductor.spice); ``startup`` at every corner
     - met: 1.47 us worst (ss_hot), 1.06-1.47 us at the five corners, under the 3 us target (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); 1.39-2.30 us at the crossings (``make crossings`` of 2026-12-23 on commit 7ca147f, extracted core)
   * - R13
     - More stack current raises the g_o share and the gain spread
     - medium
     - R_L scaled with the current (two RU), then one RU for S11 and NF on the extracted core (doc/failures.md, S11 attempt 2)
     - spread 1.70 dB against 3 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); g_o share 68.3-81.0 % (the model's per corner, same run; R6)
   * - R14
     - The core's own intercept misses at the slow corners, and its mechanism was not known
     - high
     - doc/core_im3.md (``make im3split``, tools/im3_split.py): scratch copies of the ``iip3`` bench's deck with one part linearised or held at a time, the IM3 at fb compared as pin-referred phasors; the pair's current at fixed gm_n and its density; from the split, the follower at 45 units and Mp's V_SD raised by the tracking tap (R16), the balun degenerated 1.33x with the CS's load RU/5 (doc/failures.md, IIP3 attempts 6-9)
     - met: iip3 at every corner (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); the core at fb -9.53 dBm at ss_cold and -10.05 at ss_hot (-11.42 and -11.93 before). The split (doc/core_im3.md, on commit 96dcdc3's circuit): at ss_hot Mp's output conductance over x's swing carries 0.71 of the product, at ss_cold the follower's own V_GS curvature 0.69; the pair's gm curvature under 0.1 at both; more stack current at the same gm_n lowers the figure
   * - R15
     - The drawn gate wiring costs NF and S11, but most of it cannot move: gn to vss 214 fF, gp to vss 83 fF, in to vss 102 fF, x to gn 24.5 fF in the pex netlist, most of it the couplers' bottom plates and the devices' own coupling
     - medium
     - the input couplers drawn over the pair, the gn, gp and in tracks shortened (gn 117 -> 78 um, gp 50 -> 38 um, in 35 -> 1 um), x's risers kept from gn's and gp's (layout/core.tcl; Layout step 5 in doc/failures.md); tools/wiring.py and the ``model`` bench's C_in before and after; rows nf and s11, extracted
     - vss-gn 221.1 -> 214.3 fF, vss-gp 74.6 -> 75.0, in-vss 41.2 -> 40.5, x-gn 20.1 -> 19.9 fF; C_in 1.822 -> 1.813 pF at tt; NF at ss_hot 4.283 -> 4.278 dB (``signoff sim``, extracted core, 2026-12-23, before the follower change); the credit is about 0.005 dB
   * - R16
     - The head device's margin rested on a fixed fraction of vdd: -33 mV at ss_hot_rclow and 11 mV at ff_hot_1v7 (crossings, extracted)
     - high
     - Mp's gate from a replica of its V_SG at the stack's density under a two-RU drop from vdd, so hs tracks vdd - 2 I_u RU; the head and vbp's reference at a quarter of the unit's density (design/transconductor.spice, design/bias.spice); the ``headroom`` bench prints Mh's and Mp's margins; ``make crossings``
     - met: Mh 176 mV at ss_cold (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core); Mh 59 mV or more and Mp 109 mV or more at every crossing (``make crossings`` of 2026-12-23 on commit 7ca147f, extracted core)
   * - R17
     - The balun's noise was twice its share where NF misses: 0.19 of F - 1 at 500 MHz at ss_hot against 0.10
     - high
     - not by more balun current, which loads fb and lowers the core's intercept (R21); the balun's degeneration was raised instead for IIP3 (R14), which raises its noise; row nf and the ``noise`` bench's balun share
     - open: nf 4.36 dB at ss_hot, the balun's part of F - 1 at 500 MHz 0.22 there (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core; signoff/pending)
   * - R18
     - A pending row blamed ``signoff`` for the kit's model: wrapper_m said m= on res_high_po_2p85 did not multiply under ``signoff sim``
     - low
     - the fact kept in doc/failures.md (Drawability), the row taken off signoff/pending; a plain ngspice deck on ``signoff sim``'s header and ``signoff sim ac`` with the wrapper written with m=
     - row removed; plain ngspice 45 reads 138.9 ohm at tt for both res_high_po_2p85 l=8.5 m=8 and res_high_po w=2.85 l=8.5 m=8, and ``signoff sim ac`` at tt gives 27.55 dB with either form in the balun (2026-12-23): the earlier loss of m= is not reproduced
   * - R19
     - The stack has about 20 mV to spare at ss_hot_rclow, and more pair current wants it
     - high
     - the ``headroom`` bench prints Mp's margin and the stack's spare beside Mh's margin; the head and vbp's reference at a quarter of the unit's density before any current was added; the stack a constraint of the joint study (tools/nf_reach.py); ``make crossings``
     - met: stack spare 81 mV at ss_hot_rclow and 28 mV at ff_hot_1v7, Mh 59 mV and Mp 109 mV least over the crossings (``make crossings`` of 2026-12-23 on commit 7ca147f, extracted core); no pair current added, since it lowers the core's intercept (doc/core_im3.md, doc/nf_reach.md)
   * - R20
     - The pair and the balun spend the same power
     - medium
     - the power allocated once, after R14's split: the 1.7 mW spent went to the follower (45 units), not to the pair's or the balun's current; power row at tt
     - power 23.34 mW at tt (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R21
     - A larger balun loads fb and lowers the core's intercept
     - high
     - ``iip3`` scratch runs with the balun at 1.33x and 1.5x and at 1.3x degeneration (tools/nf_reach_data.toml); the balun's current kept and its degeneration raised instead, judged on iip3 at every corner
     - the balun at 1.33x current: core -11.42 -> -12.93 dBm at ss_cold (doc/nf_reach.md, scratch, commit 96dcdc3's circuit), not built; the built balun (1.33x degeneration, CS load RU/5): whole iip3 met at every corner, core at fb -9.53 dBm at ss_cold (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core)
   * - R22
     - The IIP3 budget did not add up to its own whole
     - medium
     - the rule 1/whole = 1/core + (1/CG + 1/CS)/2 in mW in tools/nf_reach.py, with known answers (unequal parts in both orders, the halving of the sides; tests/test_nf_reach.py); the joint study over pair size, pair current, R_L, the balun's current and degeneration and C_in
     - the study (doc/nf_reach.md): no point of 216 meets NF <= 3.9 dB with IIP3 >= -11.5 dBm, none meets 4.0 dB with -12 dBm; the built point meets iip3 (-11.07 dBm worst) with nf open at 4.36 dB (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core; signoff/pending)
   * - R23
     - R15's NF credit counted capacitance that no redraw can move
     - medium
     - the input side redrawn (Layout step 5 in doc/failures.md); the wiring per net pair from the pex netlist (tools/wiring.py, tests/test_wiring.py) and C_in from the ``model`` bench, before and after
     - vss-gn 221.1 -> 214.3 fF, vss-gp 74.6 -> 75.0, in-vss 41.2 -> 40.5, x-gn 20.1 -> 19.9 fF; C_in 1.822 -> 1.813 pF at tt; NF at ss_hot 4.283 -> 4.278 dB (``signoff sim``, extracted core, 2026-12-23, before the follower change); the credit is about 0.005 dB
   * - M1
     - The model's input network took the R_F array's body capacitance across R_F: the first cut of elm/model.py read S11 3-4 dB above the transistors' at tt while NF agreed (doc/failures.md, Model)
     - medium
     - the array as R_F with its capacitance to ground at each end, fitted to the impedance into fbk (tests/test_modelbench.py: the fit recovers known R_F, C_e, C_F); model.log of each corner compares model and transistors over the band
     - model_nf 0.035-0.094 dB at the five corners (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core, model, core extracted)
   * - M2
     - A slip in the circuit must move the model
     - medium
     - the model's parameters come from block runs of the circuit, never from the design's text; [[fault]] ccp_to_mn_gate (Mp's coupler on Mn's gate, schematic and drawing) against the row model_nf_500; a negative gate divider is allowed and the loop is checked for negative feedback (model.check_loop, tests/test_model.py)
     - caught: model NF at 500 MHz 5.58 dB at ss_hot, 4 of 5 corners over 4.0 (whole run of 2026-12-23 on commit e81c623, ``signoff run signoff/elm.toml``, extracted core, faults)
