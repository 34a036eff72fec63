Design review
=============

This is the project's record of the faults found in the plan and in each
circuit, with the fix (or the reason for none), the test or run that covers
each, and its latest result. DR1-DR11 are the first review round, by
reading, before any circuit. SR1 is a case from a second review of the plan.
R1-R8 were found on the first circuit, R9-R13 on the revised plan, M1 and M2
while building the model, R14-R23 on the drawn core and the model, with
the revised plan for the margins, and R24-R36 in the round that brought NF
within its row (where the noise grows across the band, and two readings of
that round's plan). Severity is high where a locked row or a
part could fail, medium where a margin or a record is at stake, and low for
a record alone. R37-R43 come from the review of the plan to draw the bias,
the balun and the top (R44 and R45 belong to the top, not drawn yet), W1
from a run made while drawing them, and R46 and R47 from reports on the gain
spread and on the sources the input is stable with. Since all three leaves are drawn, every
whole-amplifier bench simulates them extracted; each result names its run
and view, and rows whose latest result names an earlier run (the core
extracted, the bias and the balun schematics) were not rerun on the three
extracted leaves beyond the whole run.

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
     - met: 175.7 mV at ss_cold, with the head at a quarter of the unit's density and the tracking tap (R16) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); DC table at five corners in the README (``make dc`` on the same commit)
   * - DR2
     - The balun was DC-coupled to fb
     - high
     - both balun inputs AC-coupled in design/balun.spice; the ``ac`` bench prints the balun's DC currents (balun_cg_ma, balun_cs_ma); gain rows and the gain spread goal at every corner
     - gain met, 27.35 dB worst (ff_hot); spread at 500 MHz 1.59 dB over the five corners, met, but 3.24 dB over every process at both supply and temperature ends, missed (R46) (whole run of 2026-12-24 on commit c2c4699, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted)
   * - DR3
     - The balun budget could not close
     - high
     - balun rebuilt for IIP3 on bias units with R-unit degeneration (CG 20 NU behind RU/6, CS 18 NU on RU/9 returned on chip, loads RU/4 on the CG and RU/5 on the CS: design/balun.spice, doc/failures.md IIP3 attempts 2-9); rows nf and iip3; the ``noise`` bench prints the balun's part of F - 1
     - iip3 met at every corner; nf met at every corner, 3.76 dB worst (ss_hot) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); the balun's part of F - 1 at 500 MHz 0.13 tt, 0.16 ss_hot, 0.20 ff_hot (same run, ``noise`` bench), over its 0.10 budget since its degeneration was raised for IIP3 (R14); at 1 GHz, ss_hot, 0.19 with the degenerations bypassed (R27)
   * - DR4
     - fb had no room to swing
     - high
     - fb at about 0.7 V (0.67-0.75 V at the five corners, ``make dc``), R_F array behind a series MIM and held at 0 V; row iip3 at every corner with its IM3 slope check (elm/iip3.py); the ``iip3`` bench prints the core's own figure at fb
     - met: iip3 -8.02 tt, -10.78 ss_cold, -10.75 ss_hot, -7.74 ff_cold, -9.74 ff_hot dBm (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); the row's IM3 slopes within 3 +- 0.3 at every corner; at ss_cold the CG side's own run read 3.31 dB/dB at outp and printed no figure for that side (same run)
   * - DR5
     - A is not a ratio of like parts if g_o loads x
     - medium
     - the g_o share of the x load measured and stated beside R_L in design/transconductor.spice (not the plan's third: R6); goal gain_500_spread_db; the model's g_o share per corner (``model`` bench, go_share_pct, from Y_x at 500 MHz less 1/R_L, R_L from R_B)
     - spread 1.59 dB over the five corners, met; 3.24 dB against 3 over every process at both supply and temperature ends, missed and in signoff/pending (R46) (whole run of 2026-12-24 on commit c2c4699, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted); the model's g_o share is not a third (R6)
   * - DR6
     - The noise source was not at 290 K
     - high
     - noiseless port (benches/lib/port.spice) and F = 1 + inoise^2/(4k 290 K 50 ohm) (elm/noise.py); tests/test_noise.py and tests/test_port_noise.py: a matched 50 ohm load through the bench's own port reads 10 log10(1 + T/290) at -40, 27 and 85 C in ngspice
     - pytest: passes
   * - DR7
     - The start-up bench passed a dead bias
     - high
     - static en-gated start-up in design/bias.spice; ``startup`` bench reads 1000 for a settled current under a tenth of the supply-current budget (R5) or a 2 % mismatch between ramp and enable (elm/settle.py, tests/test_settle.py, tests/test_post.py); the stand-in mixer on its own supply; ``tran`` measures after re-enable. [[fault]] bias_startup_device_missing (the start-up device left out) must fail the startup row
     - met: startup 1.81 us worst (ss_hot), function 25.97 dB worst (ff_hot); the fault was caught (startup read 1000 at tt and three more corners) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - DR8
     - The R_F code map could not be built
     - medium
     - codes 00 highest (base branch), 01 default, 10 low, 11 lowest in design/buffer.spice; row loop_pm at rfsel 0-3; the ac and noise benches at each code and corner (``make codes``) in doc/datasheet.md's per-code table
     - met: 51.5 deg worst (ss_cold, code 11), 58.1 deg or more at the other corners (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); every code's gain, S11 and NF at the five corners in doc/datasheet.md (``make codes`` on the same commit)
   * - DR9
     - The loop can oscillate with a shorted or inductive source
     - high
     - ``stability`` bench: least margin over pin open, shorted and 10 nH shunt; the margin is 0 where the loop passes beyond -1 (elm/stability.py, tests/test_stability.py)
     - met: least over all conditions and codes 51.5 deg at ss_cold, code 11 (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); 54.5 deg or more at every crossing (``make crossings`` of 2026-12-23 on commit e49aee0, extracted core)
   * - DR10
     - A capacitor across R_F was counted at its face value
     - medium
     - no capacitor across R_F other than the array's own parasitics; in the drawing fb is kept off ``in`` and the couplers (R8); rows s11, s11_1g and nf at every corner
     - met: s11 -12.04 dB worst (ff_hot), s11_1g -10.66 dB worst (ff_hot), nf 3.76 dB worst (ss_hot) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - DR11
     - The loop has a low-frequency crossing too
     - high
     - ``stability`` bench sweeps from 10 kHz and takes the least margin over every unity crossing
     - met: 51.5 deg worst at ss_cold, code 11 (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - SR1
     - A missing or wrong R_F setting (e.g. rf1's switch gate wired to vss) passes every row: codes 10 and 11 repeat 00 and 01
     - medium
     - each code's ratio to code 01 stated beside the array (design/buffer.spice); the ``stability`` bench measures the impedance into the open fbk node at its code and at code 01; the project's own row rf_code_map (signoff/elm.toml) holds it within 10 % at every corner and code; [[fault]] rf1_switch_gate_to_vss (the gate on vss in the schematic and in the drawing; the fault rebuilds the layout) must fail rf_code_map
     - met: 2.97 % worst (ff_cold, code 11); the fault was caught (180.1 % at ss_cold, code 10) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R1
     - IIP3 was lost in the balun; the core alone had no margin at ss_cold
     - high
     - the CG side's mechanism found node by node (its own 10 MHz difference current on a current-source sink behind a 40 pF coupler) and mended; both balun sides degenerated with R units (doc/failures.md IIP3 attempts 2-5); the ``iip3`` bench prints the core's figure at fb and each balun side's, pin-referred (elm/iip3.py, tests/test_iip3_split.py)
     - met: iip3 -8.02 tt, -10.78 ss_cold, -10.75 ss_hot, -7.74 ff_cold, -9.74 ff_hot dBm; the core at fb -7.77 dBm at ss_cold and -9.43 at ss_hot, the balun's CS side -7.92 dBm at ss_cold (the CG side's run printed no figure there, DR4) and the sides -5.15/-5.56 (CG/CS) at ss_hot (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R2
     - NF missed at the hot corners: the transconductor's drain noise
     - high
     - Mn and its head widened 1.8x (63 units, same density), Mp's gate tap lowered for the head's room, R_L one RU, the balun's CS returned on chip, the supply decap 200 pF (design/transconductor.spice, design/balun.spice, design/lna.spice; doc/failures.md NF attempts 1-9, S11 attempts 1-3); the ``noise`` bench prints the parts of F - 1 at 500 MHz by block, and by core device on the schematic (elm/noise.py, tests/test_noise_shares.py); in the NF round the pair at 1.2x more (Mn 76 NU, Mh 76 PH) with the levers of R24-R27
     - met: nf 3.03 tt, 2.74 ss_cold, 3.76 ss_hot, 2.28 ff_cold, 3.29 ff_hot dB (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); 4.64 dB at ss_hot in the first circuit, 4.36 before the NF round of R24-R36; F - 1 at 500 MHz at ss_hot 1.12, of which the core 0.94 and the balun 0.16 (same run)
   * - R3
     - The low loop crossing kept 43.7 deg at ss_cold, code 11
     - medium
     - dominant follower corner raised (Rgs ~6.8 kohm, ~9 MHz, design/buffer.spice); ``stability`` bench at rfsel 0-3 and five corners
     - met: 51.5 deg worst (ss_cold, code 11) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R4
     - The bias's gm*R product rode on a 50 mV difference
     - high
     - bias core of four units a side, each its own instance (M1 four NU, M2 eight NU, mirrors four PU a side; R_B eight RU: design/bias.spice, design/core.spice); the ``ac`` bench prints the bias unit's current (bias_iu_ua), I*R_B and the supply current at every sample; rows s11_mismatch and gain_mismatch
     - met: the worst sample's gain 28.31 dB and S11 -13.88 dB over 30 samples at tt (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); the +-5 % on gm*R itself is not printed on the extracted core
   * - R5
     - The dead-bias threshold sat 4 % under the live ss_cold current
     - medium
     - a dead bias judged against a tenth of the supply-current budget (1.35 mA; elm/post.py), known-answer tests with a live 4.6 mA corner and a 0.17 mA dead one (tests/test_settle.py)
     - met: the least live current (ss_cold) reads its settling time, 1.59 us; the start-up fault still reads 1000 at tt (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R6
     - DR5's stated fix was not held
     - low
     - the g_o share measured at every corner (gds of Mn and Mp from .op against R_L's resistance, the ``ac`` bench's schematic deck with probes added) and stated beside R_L in design/transconductor.spice
     - the model bench reads a share of 73-84 % over the five corners (the README's model table, whole run of 2026-12-24 on commit c2c4699, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted): still above a third; the spread misses over the supply and temperature ends (R46)
   * - R7
     - The resistor unit and the large MIMs could not be drawn as netlisted
     - high
     - RU = res_high_po w 2.85 um (a kit width), l 8.5 um, in every block; every core MIM over 30 x 30 um an array of 30 x 30 um units (25 x 25 for the follower's coupler); LVS of the drawn core
     - met: LVS matches (``signoff run signoff/elm_core.toml`` of the same ``.ci/run``, commit 86f65a7), PASS
   * - R8
     - The layout can put a capacitor across R_F
     - medium
     - fb routed at the bottom of the channel, three vss tracks from ``in``, and over no coupler (layout/core.tcl); rows core_s11 and s11_1g on the extracted core; [[fault]] layout_fb_over_input_coupler (fb drawn as a wide metal5 strap over the input couplers) must fail core_s11
     - met: core_s11 -12.04 dB worst (ff_hot); the fault caught (-2.55 dB at ff_hot), DRC and LVS passing on it (``signoff run signoff/elm_core.toml`` of the same ``.ci/run``, commit 86f65a7)
   * - R9
     - Device probes inside the core stop working once it is extracted
     - high
     - no @m probe inside elm_core: the ``headroom`` bench reads V_DSAT from a replica head device in the bench (gate on vbp, source and drain held at the IP's vdd and the core's hs) and names the core's inner nets as the extracted core does; the noise shares by block work on both views
     - met: the headroom bench reads Mh's and Mp's V_DSAT from replicas in the bench and runs on the extracted core; the ``model`` bench takes every parameter from the core's ports and named nets, model_nf 0.078 dB worst (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R10
     - Doubling gm broke the input capacitance and S11 at 1 GHz
     - high
     - Mn only widened (1.8x), Mp kept; capacitance per mS tallied beside the couplers in design/transconductor.spice; rows s11 and s11_1g at five corners, core_s11 on the drawn core
     - met: s11 -12.04 dB worst (ff_hot), s11_1g -10.66 dB worst (ff_hot) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); core_s11 the same figures (``signoff run signoff/elm_core.toml`` of the same ``.ci/run``, commit 86f65a7)
   * - R11
     - The IIP3 budget did not add up
     - medium
     - budget referred to the pin: core >= -8, each balun side >= -5, whole >= -9.8 dBm; the ``iip3`` bench prints each part
     - met: whole -7.74 to -10.78 dBm; the core at fb -3.03 to -9.43 dBm, the balun's sides -3.65 to -7.92 dBm (the CG side at ss_cold printed no figure, DR4) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); the budget restated by R22
   * - R12
     - Start-up settling was set by a coupler time constant
     - medium
     - Mp kept at its size; the dominant follower corner raised rather than the others lowered; the gn clamp made low-threshold (design/transconductor.spice); ``startup`` at every corner
     - met: 1.81 us worst (ss_hot), 1.26-1.81 us at the five corners, under the 3 us target (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); 1.74-2.93 us at the crossings (``make crossings`` of 2026-12-23 on commit e49aee0, extracted core)
   * - R13
     - More stack current raises the g_o share and the gain spread
     - medium
     - R_L scaled with the current (two RU), then one RU for S11 and NF on the extracted core (doc/failures.md, S11 attempt 2)
     - spread 1.59 dB over the five corners, 3.24 dB against 3 over the supply and temperature ends (R46) (whole run of 2026-12-24 on commit c2c4699, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted)
   * - R14
     - The core's own intercept misses at the slow corners, and its mechanism was not known
     - high
     - doc/core_im3.md (``make im3split``, tools/im3_split.py): scratch copies of the ``iip3`` bench's deck with one part linearised or held at a time, the IM3 at fb compared as pin-referred phasors; the pair's current at fixed gm_n and its density; from the split, the follower at 45 units and Mp's V_SD raised by the tracking tap (R16), the balun degenerated 1.33x with the CS's load RU/5 (doc/failures.md, IIP3 attempts 6-9)
     - met: iip3 at every corner (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); the core at fb -7.77 dBm at ss_cold and -9.43 at ss_hot (-11.42 and -11.93 before). The split (doc/core_im3.md, on commit 96dcdc3's circuit): at ss_hot Mp's output conductance over x's swing carries 0.71 of the product, at ss_cold the follower's own V_GS curvature 0.69; the pair's gm curvature under 0.1 at both; more stack current at the same gm_n lowers the figure
   * - R15
     - The drawn gate wiring costs NF and S11, but most of it cannot move: gn to vss 214 fF, gp to vss 83 fF, in to vss 102 fF, x to gn 24.5 fF in the pex netlist, most of it the couplers' bottom plates and the devices' own coupling
     - medium
     - the input couplers drawn over the pair, the gn, gp and in tracks shortened (gn 117 -> 78 um, gp 50 -> 38 um, in 35 -> 1 um), x's risers kept from gn's and gp's (layout/core.tcl; Layout step 5 in doc/failures.md); tools/wiring.py and the ``model`` bench's C_in before and after; rows nf and s11, extracted
     - vss-gn 221.1 -> 214.3 fF, vss-gp 74.6 -> 75.0, in-vss 41.2 -> 40.5, x-gn 20.1 -> 19.9 fF; C_in 1.822 -> 1.813 pF at tt; NF at ss_hot 4.283 -> 4.278 dB (``signoff sim``, extracted core, 2026-12-23, before the follower change); the credit is about 0.005 dB
   * - R16
     - The head device's margin rested on a fixed fraction of vdd: -33 mV at ss_hot_rclow and 11 mV at ff_hot_1v7 (crossings, extracted)
     - high
     - Mp's gate from a replica of its V_SG at the stack's density under a two-RU drop from vdd, so hs tracks vdd - 2 I_u RU; the head and vbp's reference at a quarter of the unit's density (design/transconductor.spice, design/bias.spice); the ``headroom`` bench prints Mh's and Mp's margins; ``make crossings``
     - met: Mh 175.7 mV at ss_cold (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); Mh 58 mV or more and Mp 109 mV or more at every crossing (``make crossings`` of 2026-12-23 on commit e49aee0, extracted core)
   * - R17
     - The balun's noise was twice its share where NF misses: 0.19 of F - 1 at 500 MHz at ss_hot against 0.10
     - high
     - not by more balun current, which loads fb and lowers the core's intercept (R21); the balun's degeneration was raised instead for IIP3 (R14), which raises its noise; row nf and the ``noise`` bench's balun share
     - met by other levers: nf 3.76 dB at ss_hot (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); the balun's part of F - 1 at 500 MHz 0.16 there, at 1 GHz 0.19 (0.375 before the bypass of R27, same run)
   * - R18
     - A pending row blamed ``signoff`` for the kit's model: wrapper_m said m= on res_high_po_2p85 did not multiply under ``signoff sim``
     - low
     - the fact kept in doc/failures.md (Drawability), the row taken off signoff/pending; a plain ngspice deck on ``signoff sim``'s header and ``signoff sim ac`` with the wrapper written with m=
     - row removed; plain ngspice 45 reads 138.9 ohm at tt for both res_high_po_2p85 l=8.5 m=8 and res_high_po w=2.85 l=8.5 m=8, and ``signoff sim ac`` at tt gives 27.55 dB with either form in the balun (2026-12-23): the earlier loss of m= is not reproduced
   * - R19
     - The stack has about 20 mV to spare at ss_hot_rclow, and more pair current wants it
     - high
     - the ``headroom`` bench prints Mp's margin and the stack's spare beside Mh's margin; the head and vbp's reference at a quarter of the unit's density before any current was added; the stack a constraint of the joint study (tools/nf_reach.py); ``make crossings``
     - met: stack spare 80 mV at ss_hot_rclow and 27 mV at ff_hot_1v7, Mh 58 mV and Mp 109 mV least over the crossings (``make crossings`` of 2026-12-23 on commit e49aee0, extracted core), with the pair at 1.2x (R24-R36 round)
   * - R20
     - The pair and the balun spend the same power
     - medium
     - the power allocated once, after R14's split: the 1.7 mW spent went to the follower (45 units), not to the pair's or the balun's current; in the NF round, the pair at 1.2x once the body tie (R26) had given back the match it spends; power row at tt
     - power 24.93 mW at tt (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core): the pair at 1.2x took the next 1.6 mW (NF attempt 16 in doc/failures.md)
   * - R21
     - A larger balun loads fb and lowers the core's intercept
     - high
     - ``iip3`` scratch runs with the balun at 1.33x and 1.5x and at 1.3x degeneration (tools/nf_reach_data.toml); the balun's current kept and its degeneration raised instead, judged on iip3 at every corner
     - the balun at 1.33x current: core -11.42 -> -12.93 dBm at ss_cold (doc/nf_reach.md, scratch, commit 96dcdc3's circuit), not built; the built balun (1.33x degeneration, CS load RU/5, the degenerations bypassed by 0.97 pF): whole iip3 met at every corner, core at fb -7.77 dBm at ss_cold (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R22
     - The IIP3 budget did not add up to its own whole
     - medium
     - the rule 1/whole = 1/core + (1/CG + 1/CS)/2 in mW in tools/nf_reach.py, with known answers (unequal parts in both orders, the halving of the sides; tests/test_nf_reach.py); the joint study over pair size, pair current, R_L, the balun's current and degeneration and C_in
     - the study (doc/nf_reach.md, on commit 96dcdc3's circuit, not rebased: R36): no point of 216 meets NF <= 3.9 dB with IIP3 >= -11.5 dBm; the built point, with levers outside the study's knobs (R24-R27), meets nf (3.76 dB worst) and iip3 (-10.78 dBm worst) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R23
     - R15's NF credit counted capacitance that no redraw can move
     - medium
     - the input side redrawn (Layout step 5 in doc/failures.md); the wiring per net pair from the pex netlist (tools/wiring.py, tests/test_wiring.py) and C_in from the ``model`` bench, before and after
     - vss-gn 221.1 -> 214.3 fF, vss-gp 74.6 -> 75.0, in-vss 41.2 -> 40.5, x-gn 20.1 -> 19.9 fF; C_in 1.822 -> 1.813 pF at tt; NF at ss_hot 4.283 -> 4.278 dB (``signoff sim``, extracted core, 2026-12-23, before the follower change); the credit is about 0.005 dB
   * - R24
     - The gain before the balun falls across the band, so every later noise is referred up at 1 GHz (at ss_hot: x over rfin 23.70 dB at 0.2 GHz and 21.09 at 1 GHz, fb over x -2.72 and -3.15 dB; F - 1 from 1.269 to 1.729, the balun's part from 0.200 to 0.375)
     - high
     - x's capacitance taken apart by part on the extracted core (``make xload``, tools/x_load.py, doc/x_load.md), and not moved further (R35); the follower's body tie (R26) and the balun's degenerations bypassed (R27) so the gain after x rises towards 1 GHz; the ``ac`` bench prints the gain's fall from 0.2 to 1 GHz and x over rfin and fb over x at both ends; the ``noise`` bench prints each block's part of F - 1 at 1 GHz (doc/failures.md, NF attempts 14-18)
     - ss_hot: x over rfin 24.15 dB at 0.2 GHz and 21.88 at 1 GHz, fb over x -2.02 and -2.37 dB; the gain's fall 0.01 tt, 1.38 ss_cold, -0.14 ss_hot, 0.24 ff_cold, -0.93 ff_hot dB; F - 1 at 1 GHz at ss_hot 1.379 (core 1.171, balun 0.187, bias 0.0006); nf 3.76 dB worst (ss_hot) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core). x's load at ss_hot 526 fF (Mn's drains 150, wiring 193, Csf and what lies behind it 123, Mp's drains 51), pole 1.15 GHz (``make xload`` on commit abd9509)
   * - R25
     - The bias's noise reaches fb unfiltered: 0.065 of F - 1 at ss_hot, 1 GHz, through the follower's sink on vbn
     - medium
     - only the follower's sink gate filtered (XRfs, res_xhigh_po of about 10 kohm, into XCfs, a MOS capacitor of about 11 pF: corner near 1.5 MHz), found first by a scratch run (R31, R33; doc/failures.md, the Core section and NF attempt 14); vbp and the tap left as they were; the ``noise`` bench's bias part at 1 GHz; the startup row
     - the bias's part of F - 1 at 1 GHz 0.0004-0.0009 at the five corners (0.0006 at ss_hot); startup 1.26-1.81 us, 1.81 worst (ss_hot; 1.47 before) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); 1.74-2.93 us at the crossings (``make crossings`` of 2026-12-23 on commit e49aee0, extracted core)
   * - R26
     - The follower passes only 0.73 of x: Msf's body effect and the CG's input load its 1/gm, so R_F is lower for the same match and every noise after fb is referred up
     - high
     - Msf's body on fb in an isolated p-well over deep n-well, its replica finger Mrs's on sref, drawn with the kit's generator (Layout step 7); the well's junction that extraction misses added beside the core as Cw_dnw, 63 fF from fb to vdd (design/lna.spice; R34); the iip3 bench's miss with the junction as a diode traced to that element (doc/failures.md, NF attempts 14-18); fb over x printed by the ``ac`` bench; iip3 and loop_pm at every corner. The CG's own load on fb was not changed and was not judged by a run of its own
     - fb over x -2.02 dB at 0.2 GHz at ss_hot (-2.72 before), -2.01 to -2.18 dB over the five corners; the model's a_sf 0.80-0.82 (0.75 before); iip3 met at every corner, -10.78 dBm worst (ss_cold); loop_pm 51.5 deg at ss_cold, code 11 (54.7 before) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R27
     - The balun's loads and degenerations carry most of its noise, and its gain is about 1.07 a side because the degeneration needed for the intercept sits in every side's gain
     - high
     - the loads neither enlarged nor fed by current sources (R30); the degenerations bypassed by MIM capacitors (XCeg and XCes, 22 x 22 um, about 0.97 pF each), so they give way towards 1 GHz where the core's gain falls; judged by the noise referred to fb at 1 GHz, by iip3 at every corner, by the gain's fall at ss_cold and by the sides' V_DS at ff_hot and ff_hot_1v7 (doc/failures.md, the Balun section and NF attempt 18)
     - the balun's part of F - 1 at 1 GHz at ss_hot 0.187 (0.375 before), at 500 MHz 0.09-0.20 over the five corners; iip3 met at every corner (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); 0.72 pF gave a fall of 2.28 dB at ss_cold, 0.97 pF 1.38 dB; V_DS against V_DSAT CG 387 / 210 mV and CS 592 / 227 mV at ff_hot, CG 355 / 207 and CS 519 / 224 at ff_hot_1v7 (scratch ``op`` copies of the ``ac`` deck, commit a17c48c)
   * - R28
     - The record and tool repairs of the last review were half done: datasheet.py and results.py imported each other, joint_decks.py and im3_split.py each carried a finder of the pair's fingers
     - low
     - one reader of a whole run (tools/run_record.py) that results.py and datasheet.py both import, neither importing the other; one finder of the core's device groups (tools/core_cells.py) that joint_decks.py and im3_split.py import, and x_load.py since commit b1b4705
     - done, by reading the imports on commit 86f65a7; the look for import circles by a separate tool was not run. tools/ is 3.5k lines and elm/ 1.9k
   * - R29
     - ``make run`` passed when a bench could not run: tee dropped each ``signoff sim``'s exit status
     - medium
     - each bench's exit status written into its log; tools/results_table.py shows one "no result" line for each bench with a missing, cut, garbled or erroring log and exits 1 after printing every bench (tests/test_results_table.py, in both orders)
     - pytest passes (250 tests on commit 86f65a7); ``make run`` on a scratch clone with a broken ac deck was not run this round
   * - R30
     - A larger balun load fed by a current source raises the balun's noise (about x1.83 for half the DC moved) and halves its output pole
     - medium
     - no such load built; the balun changed only by its degenerations' bypass (R27), judged as R27 says
     - no change to the loads; see R27
   * - R31
     - Filtering every bias entry spends start-up time where no noise passes, and a bare filter on the sink loads fb through its Cgd
     - medium
     - only the sink's entry filtered, with its own MOS capacitor of about 11 pF (10 pF or more), corner near 1.5 MHz (R25)
     - startup 1.81 us worst (ss_hot) at the five corners (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); fb over x as R26
   * - R32
     - Mp resized without its replica takes the head's margin
     - high
     - the pair at 1.2x keeps Mp's width per unit of current (12 fingers at 1.2x the current), so Mpr, at that same density, was left as it was; the headroom bench rerun
     - head_margin 175.7 mV at ss_cold (176.3 before) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); Mh 58 mV or more and Mp 109 mV or more at every crossing (``make crossings`` of 2026-12-23 on commit e49aee0, extracted core)
   * - R33
     - A filter on vbn moves the core's intercept at ss_cold (RF on vbn and vbp carried 0.34 of the core's IM3 there)
     - high
     - only the follower's sink gate filtered (R25), judged first by the core's intercept at ss_cold and ss_hot; the ``iip3`` bench prints the core's figure
     - the core at fb -7.77 dBm at ss_cold and -9.43 at ss_hot (-9.53 and -10.05 before; the body tie and the pair moved with it), whole iip3 -10.78 and -10.75 dBm (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R34
     - Gain added ahead of fb comes off both balun sides, and the well's junction lands between fb and vdd
     - high
     - the sides' loss budgeted with the tie on iip3 at every corner, core and sides printed; the well's missing capacitance added by hand (Cw_dnw, 63 fF; R26); loop_pm at ss_cold, code 11
     - the sides at ss_hot -5.15 / -5.56 dBm (CG / CS; -3.44 / -3.52 before), at ss_cold the CS -7.92 (-6.65 before) and the CG's own run printed no figure (DR4); whole iip3 met at every corner, -10.78 dBm worst; loop_pm 51.5 deg at ss_cold, code 11 (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core)
   * - R35
     - x's pole has little left to move: the wiring, Csf's bottom plate and the devices set most of it
     - medium
     - the flatness printed (the ``ac`` bench's gain_fall_db) and recorded, not chased by layout moves; the pair's drains counted at x when it grew (``make xload``)
     - the gain's fall at ss_hot -0.14 dB, 1.38 worst (ss_cold) (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core); x over rfin at ss_hot falls 2.28 dB from 0.2 to 1 GHz (2.61 before); x's pole 1.15 GHz at ss_hot with Mn's 76 drains at 150 fF (``make xload`` on commit abd9509)
   * - R36
     - The joint study's power column starts from a stale figure: 21.6 mW against the circuit's power at tt
     - medium
     - not rebased this round: its edits carry the balun's bypass (tools/joint_decks.py: balun:k,d scales the bypass by K/D; bypass:f alone; tests/test_joint_decks.py), and doc/nf_reach.md names the commit its transistor figures were taken on (96dcdc3) and says whether the tree is that circuit
     - open: ``make reach`` on commit 2c0a526 wrote doc/nf_reach.md with today's model and commit 96dcdc3's transistor figures, and says they are not of one circuit; power at tt 24.93 mW (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core). The kept circuit is judged by its whole run, not by the study
   * - R37
     - Cw_dnw counted the replica's well: the 63 fF came from both p-wells (301 um2), but Mrs's well sits on sref, not fb
     - low
     - Cw_dnw is Msf's well alone: the kit's pw2dn model gives 74.1 fF for its 205 um2, 67 um at 1.1 V reverse (tt), less the 41.3 fF that extraction already has on fb to vdd: 33 fF (design/lna.spice); ac at ss_hot before and after
     - ac at ss_hot (``signoff sim``, core extracted, bias and balun schematic, commit 22eecc6): s11_max -16.105 to -16.069 dB, s11_1g -13.341 to -13.325, gain_min 28.886 both
   * - R38
     - The balun's coupler bottom plates were missing from its schematic (10 fF on cga and gcs)
     - medium
     - closed by the drawn balun, whose extraction carries them (layout/balun.tcl; the bottom plates on cga and gcs, the low-impedance side)
     - extracted to vss: cga 368.6 fF, gcs 84.5 fF (``signoff extract signoff/elm_balun.toml``); with the balun extracted, nf at ss_hot 3.763 to 3.744 dB and iip3 at ss_cold -10.755 to -11.259 dBm, the bottom plates about 0.3 dB of that (doc/failures.md, Layout of the balun); the whole run: nf 3.744 dB worst (ss_hot), iip3 -11.25 dBm worst (ss_cold) (whole run of 2026-12-24 on commit 835096a, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted)
   * - R39
     - The res_xhigh_po noise note sized the silent body on a 20 kohm follower gate resistor
     - low
     - the note gives XRgs's value (7.60 kohm at ss_hot, 1 mV across, the kit's model) and the figure of a noisy stand-in (doc/failures.md, Known limits)
     - noise at ss_hot on the schematic (commit 22eecc6's tree): nf_max 3.4338 dB, 3.4371 with a noisy 7.6 kohm in XRgs's place
   * - R40
     - A MOS capacitor's channel resistance is not in the models (no non-quasi-static effect)
     - medium
     - each MOS capacitor's estimate beside it (design/*.spice); short fingers where one decouples a signal: the balun's XCg and XCgr at l 1 um (about 0.4 and 2 ohm), the bias's CO at l 2.5 um (its 15 kohm channel at l 10 had put a zero under the bias loop's crossing); the top's decap is the top's (R45)
     - bias_pm at the five corners and nf on the drawn leaves: bias_pm 82.34 deg worst (ss_cold), nf 3.744 dB worst (ss_hot) (whole run of 2026-12-24 on commit 835096a, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted)
   * - R41
     - Resistance in series with R_B, and an offset at its cold end, were never simulated
     - high
     - R_B's ends in the core on metal5 bars over whole-head via fields (about 13 ohm before, by hand; 0.5 ohm now, 0.8 at the extraction's high corner, estimate beside the bars in layout/core.tcl); the bias's rba bar 0.18 ohm (estimate beside it in layout/bias.tcl); M1's source bar landed at the bias's left edge for the top's Kelvin strap; rbb tied to vss in elm_lna_open until the top draws it
     - with 1 ohm added in series with R_B (scratch copies of ``signoff sim`` runs, three leaves extracted, commit f9de4c6's tree): nf at ss_hot 3.7439 to 3.7575 dB; at tt power 24.961 to 24.653 mW and settle 1.496 to 1.499 us
   * - R42
     - The bias could not pass LVS: Rw_rbb, an ideal element, joined rbb to vss inside elm_bias
     - high
     - rbb left elm_bias's ports; the core's rbb is tied to vss in elm_lna_open (design/lna.spice)
     - ``signoff run signoff/elm_bias.toml``: LVS matches (39 devices, 8 ports), SIGNOFF PASS elm_bias in the same ``.ci/run`` of commit 835096a (DRC, LVS, extraction, bias_startup 1.73 us worst at ss_hot)
   * - R43
     - The ac bench probed devices inside the bias and the balun, which extraction renumbers
     - high
     - the ac bench probes no device inside a leaf (only the nets rba and vss and the bench's ammeter); the joint study's deck writer refuses an extracted balun and says it runs on the balun's schematic only (tools/joint_decks.py, tests/test_joint_decks.py)
     - every ac row measured at every corner and in all 30 mismatch samples (s11_mismatch -12.72 dB and gain_mismatch 27.64 dB at the worst sample), on the three extracted leaves (whole run of 2026-12-24 on commit 835096a, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, three leaves extracted)
   * - W1
     - The drawn core's wire resistance is never simulated: signoff extracts capacitance only, and the core's input, gate, supply and ground wiring is narrow (0.6 um metal2 tracks, single-cut risers)
     - high
     - open: the core's wiring redrawn for resistance (input and gate paths, vss and the stack current) and judged on an extraction with resistance (``parasitics = "rc"``); it stands in signoff/pending as core_wire_resistance
     - the noise bench at ss_hot on a scratch configuration with ``parasitics = "rc"`` on elm_core (bias and balun extracted with capacitance): nf_max 8.12 dB on commit 6735bbb's tree (8.07 on commit f9de4c6's), against 3.74 dB with capacitance only; on f9de4c6's tree F - 1 at 1 GHz 5.41, of which the wiring's own noise 1.58 (vss 0.40, Mn's gate 0.32, ``in`` 0.27, Mp's gate 0.17) and the rest the devices' noise referred through a lower gain
   * - R46
     - The spread goal read the locked corners only; ss at 1.9 V against ff at 1.7 V spread 3.70 dB
     - high
     - rows gain_500_all_low and gain_500_all_high with their goal; Mp at 16 fingers
     - 3.24 dB, missed, signoff/pending (whole run, commit c2c4699)
   * - R47
     - Microhenries from rfin to ground (a bias-tee choke) take the R_F loop's low crossing past its margin; the datasheet named only open, short and 10 nH
     - medium
     - datasheet and README: not supported
     - words only; not simulated here
   * - M1
     - The model's input network took the R_F array's body capacitance across R_F: the first cut of elm/model.py read S11 3-4 dB above the transistors' at tt while NF agreed (doc/failures.md, Model)
     - medium
     - the array as R_F with its capacitance to ground at each end, fitted to the impedance into fbk (tests/test_modelbench.py: the fit recovers known R_F, C_e, C_F); model.log of each corner compares model and transistors over the band
     - model_nf 0.057-0.078 dB at the five corners (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core), model, core extracted
   * - M2
     - A slip in the circuit must move the model
     - medium
     - the model's parameters come from block runs of the circuit, never from the design's text; [[fault]] ccp_to_mn_gate (Mp's coupler on Mn's gate, schematic and drawing) against the row model_nf_500; a negative gate divider is allowed and the loop is checked for negative feedback (model.check_loop, tests/test_model.py)
     - caught: model NF at 500 MHz 4.94 dB at ss_hot, 3 of 5 corners over 4.0 (whole run of 2026-12-23 on commit 86f65a7, ``signoff run signoff/elm.toml`` by ``.ci/run`` on a clean clone, extracted core), faults
