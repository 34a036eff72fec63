# Design failures

Each failure met while designing, what caused it and what fixed it. Figures
are schematic simulations (ngspice) at the corner named; the deck is named
where it is a project bench, otherwise it was a designer's block test deck,
not kept in the project.

## Bias (design/bias.spice)

- **The drain-equalising loop oscillated.** Block test, all five corners:
  with no compensation the lpo-lpi loop had -7 to -25 deg of phase margin.
  Cause: the loop amplifier's output and the mirror gates made two poles of
  similar frequency. Fix: a MOS capacitor (XCOA, XCOB) from lpi to vdd as the
  dominant pole; margin 102-114 deg at every corner (block test), 99.6 deg at
  tt in the `bias_loop` bench.
- **The compensation capacitor was a third of what its comment said.**
  Cause: the PMOS capacitor sits at V_SG of about 0.5 V, in weak inversion,
  and gave about 1.3 pF, not 3.4 pF. Fix: both halves kept, the comment says
  what was measured.
- **The unit current and gm*R_B came out off the square-law figures.** I_u
  is 87 uA at tt (not 100 uA) and gm(M1)*R_B is 0.51 (not 0.586) because the
  core runs in moderate inversion. The product holds within +-1.3 % over the
  five corners (block test), which is what the match needs; the other blocks
  were sized with the measured figures.

## Core (design/transconductor.spice, design/buffer.spice, design/core.spice)

- **fb sat too low.** A divider from vdd for the follower's gate tap put fb
  at 0.45 V, since V_GS of the follower is 0.75 V. Fix: a replica tap (an NU
  on vbn, a PU mirror and a diode follower finger) that sets fb near
  V_GS(NU), about 0.70 V at every corner.
- **The operating point failed** (singular matrix, gsf at -0.06 V) with the
  replica current taken from vbp, which elm_buffer has no port for. Fix: the
  replica is fed from an NU on vbn through a PU mirror.
- **R_L of a quarter RU gave a loop gain of about 4** (S11 -8.5 dB). Cause:
  the pair's own output conductance, about 2 mS, already loads x. Fix: R_L
  = 1 RU (now 2 RU in parallel at 1.8x the current). The output conductance is
  not held to the plan's third (DR5, R6): see the g_o note below.
- **The pin-open loop's low crossing had 11 deg of margin.** Cause: several
  coupling corners close together. Fix: the follower's coupler made the
  dominant corner (about 3 MHz), the others a decade or more below it. With
  the real bias and balun the worst case is 43.7 deg at ss_cold, code 11
  (`stability` bench, whole run): still open (signoff/pending).
- **Slow power-up.** Mn stayed off about 37 us after power-up (Rgn * Ccn
  about 60 us) and gp took about 70 us. Fix: a diode clamp Mcl from x to gn,
  and Rgp cut from 2.9 to 0.52 Mohm.
- **The supply current drifted after the ramp at the slow corners.**
  `startup` bench, whole run: settle_us read 1000 at ss_cold and ss_hot,
  though the current settled to 5 % in 2.4-3.2 us: its value read 9-10 us
  after the ramp and 19-20 us after it differed by 2.8 % (ss_cold). Cause:
  Mp's gate gp settled through 0.52 Mohm and 7.4 pF (3.8 us time constant
  with the tap), moving the head device's V_SD and so its current. Fix: Rgp
  cut to about 0.15 Mohm (1.8 us); settle_us 3.34 us at ss_cold and 2.97 us at
  ss_hot (`startup` bench). Cutting Mn's self-bias resistor fourfold as well
  took the pin-open low-crossing margin at ss_cold from 43.7 to 26 deg, so
  that one stayed.
- **C_S at 150 copies measured 94 pF**, under the 120 pF needed. Fix: 200
  copies (about 125 pF).
- **The R_F code ratios were stated as resistor ratios** and were up to 11 %
  off the measured impedance into fbk (switch on-resistance, C_F and the
  follower's output). Fix: the ratios stated beside the array are measured
  ones (1.92, 1, 0.69, 0.53 at tt, 100 MHz); the `stability` bench checks them.

- **NF missed at the hot corners** (4.64 dB at ss_hot, 4.12 dB at ff_hot, first circuit; design
  review R2). Cause: Mn's drain noise, 65-67 % of F - 1, with gm_n low at ss_hot (R_B high).
  Repairs, on the schematic (`noise` and `ac` benches, signoff sim):
  - NF attempt 1: Mn and Mh 35 -> 56 units (1.6x), R_L = RU || 2 RU, Ccn 6 -> 10 units: NF
    4.04 dB at ss_hot (still a miss), S11 -15.2 dB there. Mn's part of F - 1 fell only from 1.18 to
    0.87: the added current did not all flow (below).
  - NF attempt 2: 70 units (2x), R_L = RU/2, Ccn 12: NF 3.90 dB at ss_hot, but the `headroom`
    bench showed Mh at 43 mV of margin at ss_hot (V_SD 0.27 V): Mp, kept at its size, needed more
    V_SG for the larger current and lifted hs, so the head ran near triode and the stack current
    rose 1.5x, not 2x. Fix: Mp's gate tap 0.327 -> 0.273 vdd (gp 0.56 -> 0.46 V at ss); margin
    104 mV at ss_hot, NF 3.84 dB there.
  - NF attempt 3: the same at 70 units failed S11 at ff_cold: -9.55 dB (RU/2), -8.86 dB (2/3 RU)
    against -10. Cause: Mn's gate capacitance and its gate-drain overlap times the x/in gain
    (~14) at rfin; Re Z_in at the pin fell from 43 ohm at 100 MHz to 25 ohm at 800 MHz at ff_cold.
  - NF attempt 4: 56 units with the lower tap and R_L = 2/3 RU: NF 4.00 dB at ss_hot, S11 -11.2 dB
    at ff_cold; 63 units with R_L = 0.4 RU: NF 3.98 dB at ss_hot.
  - Kept: 63 units (1.8x), R_L = 2 RU in parallel, Ccn 11 units, tap 0.273 vdd. NF 3.93 dB at
    ss_hot, 3.43 dB at ff_hot (met, against 4.0); the architecture's 3.6 dB at ss_hot is not
    reached, because each further unit costs S11 at ff_cold (-10.67 dB, met with 0.67 dB to
    spare). With the follower corner raised later (below): NF 3.95 dB at ss_hot, S11 -10.65 dB
    at ff_cold. Power 17.6 mW at tt (`startup` bench). Parts of F - 1 at 500 MHz at ss_hot (`noise`
    bench): Mn 0.79, Mp 0.13, R_F 0.10, balun 0.15, rest 0.08 of 1.25.
  - NF attempt 5 (after the follower corner change): the input couplers enlarged, Ccn 11 -> 16
    and Ccp 4 -> 6 units (their divider with the gates, Miller included, costs ~12-15 % of gm):
    NF 3.89 dB at ss_hot, S11 -10.12 dB at ff_cold; Ccn 22, Ccp 8: 3.85 dB and -9.80 dB (a miss).
    The same exchange as more Mn units; not kept. What sets the ff_cold S11 is the spread of A
    over the corners (R_in at 100 MHz 43 ohm at ff_cold, 64 ohm at ss_hot) with A's phase lag
    near 800 MHz, which lowers Re Z_in; a smaller g_o share would narrow that spread (R6).
  - NF attempt 6 (a trial, not kept; Mp is to keep its size): Mp's gds is 69 % of the pair's at
    tt (2.18 of 3.15 mS, .op), so Mp at l 0.5 um (same width) was tried: NF 4.22 dB at ss_hot (a
    miss) and S11 -9.11 dB at ff_cold (A rose with the lower g_o; R_L not re-centred).
- **loop_pm at ss_cold, code 11 (43.7 deg, R3) was met by the NF repair**, with no coupler
  changed: the least margin over the pin conditions, codes and crossings is 56.3 deg at ss_cold
  (pin open, low crossing), 63.8 deg or more elsewhere (`stability` bench, four codes, five
  corners). Doubling C_L (checked, not kept) moved it by 0.5 deg; Ccn back at 6 units gave 54.4
  deg: the rest follows Mn's larger gm and the lower R_L. Then, as R3 asks, the dominant
  follower corner was raised (Rgs 20 -> ~6.8 kohm, corner ~3 -> ~9 MHz): least margin 60.5 deg
  at ss_cold, code 11, 65.6 deg or more elsewhere (`stability`, rfsel 0-3, five corners).
- **Start-up at ss_cold slowed to 3.54 us** with Ccn at 11 units (`startup` bench; 3.34 us
  before; the architecture's target is 3 us). Cause: after the ramp the nfet_01v8 clamp Mcl let
  go with x still ~0.5 V above gn, and x then crept down through Rgn*Ccn (now ~120 us, divided by
  Mn's gain at x): the head ran near triode until it did. Halving Rgp moved nothing (3.60 us);
  halving Rgn gave 3.26 us but cost the low crossing's margin (44.0 deg at ss_cold). Fix: Mcl as
  nfet_01v8_lvt w 2: 1.33 us after the ramp. After enable it is 3.11 us at ss_cold (the bias's
  vbp still moving ~1 % at 1 us after en): the row (5 us) is met, the 3 us target is not, and
  what is left is the bias's settling.
- **ngspice wrote -nan for the channel noise of switch S0** (ff_cold, code 01, V_DS = 0) in the
  noise listing, and left it out of S0's total and of the output noise. Its on-resistance is
  ~20 ohm in series with a 1.1 kohm R_F branch, so the missing part is about 2 % of R_F's share
  (estimate). The `noise` post code names such a generator on a line without '='; a nan in a
  total or in the output noise fails.

- **The pair's output conductance is not a third of the x load** (DR5, R6). Measured, g_o /
  (g_o + 1/R_L): 64 % tt, 56 % ss_cold, 63 % ss_hot, 60 % ff_cold, 74 % ff_hot (block test deck,
  not kept in the project: the whole amplifier at each corner with rfin AC-grounded through 1 F
  and 1 A AC into x, Re Y_x at 500 MHz with and without R_L; schematic). Cause: at L 0.35 um the
  pair's gds/I_D is high, and R_L scales with the current. Not fixed: a lower R_L (0.4 RU) cost NF
  at ss_hot (3.98 dB); longer devices would cost gm per capacitance at rfin. The share is stated
  beside R_L in design/transconductor.spice.
- **The gain at 500 MHz spread 3.7 dB over the supply and temperature ends, against 3.** The
  five locked corners pair slow transistors with 1.7 V and fast ones with 1.9 V, and their spread
  read 1.81 dB; the specification's ranges also hold slow transistors at 1.9 V and fast ones at
  1.7 V. The rows gain_500_all_low and gain_500_all_high (signoff/elm.toml) run the `ac` bench at
  1.7 and 1.9 V and -40 and 85 C at each corner, and the goal gain_500_all_spread_db takes their
  difference. On the circuit of commit 6951d70 (`signoff sim` of the `ac` bench at tt, ss_hot
  and ff_hot with those points, three leaves extracted, 2026-12-24) it read 3.70 dB: 26.30 dB at
  ff, 1.7 V, 85 C against 30.00 dB at ss, 1.9 V, 85 C. Cause: with g_o most of the x load, the
  gain follows gm/g_o, and the constant-gm bias raises the stack's current 1.6-fold from cold
  to hot at the same gm. At ff, 85 C, 1.7 V, Mp's V_DSAT (0.63 V at 12 fingers) left it 0.12 V
  over, and its gds rose 29 % from its value at 1.9 V (schematic `op` copies of the `ac` deck);
  that point sits 1.5 dB under its own 1.9 V value, where the other points lose 0.5-0.9 dB. The
  balun adds 1.1 dB from slow to fast, mostly its bypass's R C product (0.5 dB with the bypasses
  out, schematic). Each move below was judged against every row and two listed misses: nf_500
  at tt and the core's NF with wire resistance (a scratch configuration with `parasitics = "rc"`
  on elm_core, the `noise` bench at ss_hot: 8.07 dB on commit 6951d70). Runs are `signoff sim`
  with the leaves extracted, in scratch working trees, 2026-12-24; "spread" is over those twelve
  points.
  - Gain spread attempt 1: Mp at 24 fingers (Ccp 9 units, Mpr at Mp's density, Rgp halved) and
    a shunt RC at x (two RU in parallel into an 8 x 8 um MIM, about 0.13 pF), capacitive in band
    so the x load leans less on g_o. Spread 2.41 dB; but nf 3.90 dB at ss_hot (3.74 before) and
    the stretch row s11_band -9.70 dB at ff_hot (-10.78 before, met): not kept.
  - Gain spread attempt 2: Mp at 16 fingers (Ccp 6) with the same shunt RC. Spread 2.78 dB, and
    every row held at the five corners (nf 3.84 dB, s11_band -10.99 dB, iip3 -10.91 dBm at
    ss_cold, loop_pm 50.1 deg at ss_cold, code 11). The core's NF with wire resistance read
    8.51 dB (8.46 with the RC on the old pair): the RC takes gain at 1 GHz, and the balun's part
    of F - 1 there grew from 0.93 to 1.28. Left out, since it worsens that listed miss by 0.44 dB.
  - Gain spread attempt 3: Mp wider with no RC. At 20 fingers 3.00 dB with s11_band -9.59 dB at
    ff_hot; at 24 fingers 2.84 dB with S11 at 1 GHz -8.9 dB at ff, 1.7 V, 85 C and the NF with
    wire resistance 8.43 dB (the wider gate's wiring); at 24 fingers behind a smaller Ccp (3
    units, so the input sees less of it) 2.97 dB and nf 3.81 dB. R_F 14 % higher (branch 0
    lengthened in a scratch edit of the schematic and the extracted netlist), which lifts R_in at
    ff, made S11 at 1 GHz worse there (-8.6 dB at 20 fingers) and cost IIP3 (-11.58 dBm at
    ss_cold). None kept. The schematic trials of R_L at RU/2 and smaller balun bypasses traded
    NF at 1 GHz for the spread at the same rate as the RC, about 1 dB of NF for 5 dB of spread.
  Kept: Mp at 16 fingers alone (design/transconductor.spice, layout/core.tcl), which lifts the
  point at ff, 1.7 V, 85 C and costs no row: spread 3.24 dB, nf 3.74 dB at ss_hot, nf_500 2.59 dB
  at tt (2.63 before), the NF with wire resistance 8.12 dB, s11_band -10.25 dB at ff_hot. The
  goal stands in signoff/pending with that figure. The way on is the shunt RC of attempt 2 once
  the core's wiring is redrawn for resistance (W1), or a wider Mp once S11 at 1 GHz at ff_hot has
  room.
- **The core's own IIP3 misses its budget** (>= -8 dBm at the pin; R1, R11). The `iip3` bench
  copied to a scratch deck with fb saved (tones 500/510 MHz, -40 and -34 dBm, signoff's deck for
  the corner; schematic), fb's tones and IM3 referred to the pin:
  - after the NF repair: ff_hot -10.30 dBm (IM3 slope 2.92 and 2.90); ss_cold -11.47 dBm from
    the -40 dBm level alone, because the slope between the levels is 2.38 dB/dB at fb and at the
    output (outside 3 +- 0.3, so the two-level figure is a miss). A 700 ns run (FFT of the last
    200 ns) gave 2.5 dB/dB and reltol 1e-5 the same levels: not settling and not the solver's
    tolerance. At ss_cold the 10 MHz difference product at fb is 27.5 dB under the tones at -40
    dBm (41 dB at ff_hot): an even-order nonlinearity there, not yet found.
  - IIP3 (core) attempt 1: follower Msf and its sink 30 -> 45 units (same density): ff_hot -10.46
    dBm, ss_cold -11.11 dBm at -40 dBm with the slope check still failing. No gain; not kept.
  - Node by node (same scratch deck, every core node and vbn, vbp saved; -40 dBm): at ff_hot the
    IM3 is 58.7 dB under the tones at x, 59.4 at fb, symmetric on both sides, and the 10 MHz
    product 42 dB under: the pair's own third order with ~3 mV per tone on its gates, which the
    loop suppresses little (its gain seen from the 50 ohm source is about A*R_S/(R_S + R_F), near
    1). At ss_cold the IM3 at x is 63.0 and 58.0 dB under the two tones (asymmetric) and the 10 MHz
    product 32 dB under; at R_L's return (xl) that product exceeds the tones, and vbn carries the
    RF at -50 dBV: a second-order product mixing back.
  - IIP3 (core) attempt 2: C_L 11 -> 44 units (its corner 14 -> 3.5 MHz, to ground x's 10 MHz
    product): ss_cold -11.82 dBm at -40 dBm (slope 2.53). Worse; not kept.
  - IIP3 (core) attempt 3: a 11 pF MIM from vbn to vss in elm_buffer (vbn's RF -50 -> -62 dBV):
    ss_cold -14.40 dBm at -40 dBm. Worse by 3 dB (the RF on vbn partly cancels the core's IM3);
    not kept.
  - With this cut's final core (follower corner raised, low-threshold clamp; same scratch deck):
    ss_cold -10.92 dBm at -40 dBm (IM3 slope 2.62 on the lower side, still outside 3 +- 0.3),
    ff_hot -10.18 dBm (slopes 2.94, 2.92); the whole amplifier's output gave -20.7 dBm (ss_cold,
    -40 dBm alone, slope miss) and -15.36 dBm (ff_hot).
  Not fixed. The pair's gates see the whole pin voltage, so its overdrive (the bias unit's
  density, set by the gm*R tracking) bounds the core's IIP3 near -10 dBm; the ways on are a larger
  overdrive for the pair at a stated loss of tracking, or degeneration at a stated NF cost.

- **S11 and NF of the drawn core missed** (design review R2, R8, R10). With the core extracted
  (`signoff sim`, every whole-amplifier bench), S11 over 0.2-0.8 GHz read -11.6 tt, -13.6 ss_cold,
  -10.9 ss_hot, -10.3 ff_cold, -9.96 dB ff_hot (a miss; the schematic -12.1 to -17.9) and NF 4.47 dB
  at ss_hot (a miss against 4.0; the schematic 4.12), with 1 dB of S11 margin (-11 dB) and NF
  3.9 dB as the targets. Scratch runs below are copies of the deck that `signoff sim` wrote for
  the `ac` (or `noise`) bench at the corner, extracted core, with one element changed in the copy
  (ideal elements there are diagnostics only, never in design/); S11 is the worst over 0.2-0.8
  GHz, given as ff_hot / ss_hot / ff_cold; the copies read -10.00 / -10.93 / -10.31 as they stood.
  - S11 attempt 1 (analysis, scratch). Z at the pin, ff_hot: 59-15j at 100 MHz, 31-18j at 800
    MHz. The loop gain v(fb)/v(rfin) RISES over the band at the fast corners (|A| 7.2 -> 8.5 at
    ff_hot, 9.0 -> 11.4 at ff_cold, 100 -> 815 MHz, with 25-35 deg of lag), which pulls Re Z_in
    down. The cause is the supply: with the vss bond wire set to 1 pH the rise went away; at
    ff_cold the die's vss moved by 0.41 v_in and vdd - vss by 1.17 v_in at 815 MHz, and Mn's
    source is on that vss while its gate is driven against the bench ground. The die draws ~100 mS
    x v_in of signal current from the supply (most of it the follower's drain current, which goes
    on into the balun) and the balun's CS returned ~65 mS x v_in (200 MHz) through its source
    resistor into vss (Res moved to the bench ground in a copy: iss 87 -> 23 mS x v_in). Levers,
    each alone: 0.3 pF from x to vss (a lower loop pole, the inductive Z_F/(1 + A)): -12.38 /
    -11.28 / -13.80, 0.6 pF: -14.06 / -9.68 / -18.35, but NF at ss_hot 4.48 -> 4.78 dB (0.3 pF),
    and no count in the layout's numbers block adds capacitance at x without adding Miller
    capacitance at the gate; C_L 11 -> 3 units: -10.17 / -11.01 / -10.59; C_F 9 -> 13 units:
    -10.10 / -11.00 / -10.42; R_L 3 RU in parallel: -9.43 / -9.36 / -10.52; R_L one RU: -10.45 /
    -13.28 / -9.46; follower and its sink 30 -> 45 units: -9.77 / -11.23 / -9.59; R_L one RU with
    Ccn 8 units: -10.62 / -13.05 / -9.94; Res of 6 RU (less CS current): -10.03 / -10.66 / -10.81;
    Res returned on chip (a sink of 18 NU on vbnf carries its DC, an ideal 40 pF to vdd its RF):
    -10.39 / -10.58 / -11.77 (-11.85 tt, -12.78 ss_cold). Centring R_in does not help: its spread
    over the corners at 100 MHz (46 ohm ff_cold to 69 ohm ss_hot) is R_F's sheet spread, already
    centred near 56 ohm; what misses is the fall of Re Z_in towards 800 MHz.
  - S11 attempt 2 (kept). R_L one RU and the CS's return on chip together: -11.23 / -12.78 /
    -11.80, -13.59 tt, -16.77 ss_cold (scratch); NF at ss_hot 4.28 dB (scratch noise deck). In the
    design: R_L one RU (C_L 6 units, the same ~13 MHz corner), the balun's Res returned to ret with
    a sink Mrt on vbnf and a 22-unit MIM (~40 pF) to vdd, its gate replica on 3 RU more. `signoff
    sim`, extracted core: s11 -13.54 tt, -16.72 ss_cold, -12.75 ss_hot, -11.77 ff_cold, -11.16 dB
    ff_hot; s11_1g -12.48, -14.61, -11.52, -11.35, -10.14 dB; gain_min 28.6, 27.4, 27.0, 29.7,
    27.1 dB; gain at 500 MHz spread 2.59 dB. `signoff run signoff/elm_core.toml`: core_s11 the
    same five figures, LVS and DRC pass, the planted layout fault caught (-2.55 dB at ff_cold).
    Margin at ff_hot is 0.16 dB beyond the -11 dB target.
  - S11 attempt 3 (for margin at ff_hot): C_F 9 -> 12 units on attempt 2 (buffer and layout
    numbers changed, `make layout`, `signoff sim` ac at ff_hot, extracted): -11.16 -> -11.20 dB.
    Not kept: 0.04 dB for three MIM units and a change in the R_F code ratios.
  - IIP3 attempt 5 (the CS's sink). With Mrt at 18 NU the CS ran 1.42 mA at tt (1.93 mA with Res
    on vss: the replica's copy ran ~22 I_u) and the whole IIP3 read -12.00 dBm at tt (CS side
    -7.9 dBm); Mrt at 24 NU: 1.84 mA, -11.61 dBm (`iip3` bench, signoff sim, schematic). Figures
    with attempt 2 and this: -11.61 tt, -12.85 ss_cold, -12.90 ss_hot, -11.02 ff_cold, -11.14 dBm
    ff_hot (before: -11.12, -12.30, -12.22, -10.62, -10.17): met where it was met, 0.4-1.0 dB
    lower everywhere, as fb swings ~1.6 dB more per pin dBm with the higher loop gain; the core's
    own figure at fb rose (-10.55 dBm tt against -11.2) while the balun's sides fell (CG -3.4 to
    -8.3 dBm, CS -5.7 to -8.7 dBm against the -5 dBm budget).
  - NF after attempt 2 (`noise` bench, signoff sim, extracted core): 3.37 tt, 2.97 ss_cold, 4.26
    ss_hot (a miss), 2.49 ff_cold, 3.77 dB ff_hot; nf_500 2.85 dB at tt. At ss_hot the maximum sits
    at 1 GHz, where F - 1 = 1.668: the core's MOS devices 1.185 (0.976 at 500 MHz: the
    transconductor's term grows with the input capacitance), the balun 0.28, the core's resistors
    0.10, the bias 0.065 (.noise contributions of that run). 3.9 dB needs F - 1 = 1.455.
  - NF attempt 7: the balun scaled 1.5x in current (every device count 1.5x, its resistors 1/1.5x,
    couplers 1.5x): NF at ss_hot 4.15 dB, balun 0.137 of F-1 at 500 MHz (0.189), power 24.7 mW at
    tt; but S11 at ff_hot -10.70 dB: the CG's lower input resistance loads fb, the follower's gain
    falls and R_in rises. Not kept.
  - NF attempt 8: the balun 1.33x: NF 4.18 dB at ss_hot, S11 at ff_hot -10.93 dB. Not kept.
  - What the drawn wiring at the gates costs (scratch copies of the attempt-2 decks, extracted,
    four wiring capacitances deleted: gn to vss 214 fF, gp to vss 83 fF, x to gn 24.5 fF, in to vss
    52 fF): NF at ss_hot 4.26 -> 3.98 dB, S11 at ff_hot -11.25 -> -13.42 dB (the copy reads -11.25
    where `signoff sim` reads -11.16: a coarser frequency grid). With those deleted AND the balun
    of attempt 7: NF 3.88 dB at ss_hot, S11 -12.87 dB at ff_hot. So both targets hold together
    only with less gate wiring than this drawing has; with it, attempt 7 breaks S11 at ff_hot.
  Not reached: NF <= 3.9 dB at ss_hot. Every lever in these files that lowers the transconductor's
  share (more Mn and head units: 4.40 dB at 70 units in a scratch copy; more Mp: 4.44 dB at 13
  fingers; larger couplers) adds input capacitance and costs S11 at the fast corners, where the
  margin is 0.16 dB; the balun's share costs fb's load (attempts 7-8) or IIP3. What helps both is
  less capacitance at rfin from the drawn wiring (extracted 4.47 against 4.12 dB schematic before
  this change): gn to vss 214 fF, x to gn 24.5 fF (Miller ~15x at rfin), gp to vss 83 fF, in to
  vss 102 fF in the extraction of that run.
- **NF and IIP3 do not close together in this topology** (design review R19-R22). The joint
  study (doc/nf_reach.md, `make reach`) judges 216 points of pair size, pair current at fixed gm,
  R_L, the balun's current and degeneration and C_in on NF (ss_hot), S11 (ff_hot), IIP3 (ss_cold,
  ss_hot), the stack (ss_hot_rclow) and the power (tt), from the model and from scratch copies of
  the `iip3`, `noise` and `ac` decks (extracted core, 2026-12-23; tools/nf_reach_data.toml). No
  point meets NF <= 3.9 dB with IIP3 >= -11.5 dBm, and none meets even 4.0 dB with -12 dBm.
  Causes, each from a scratch run at ss_cold: the balun at 1.33x current takes the core's own
  intercept from -11.42 to -12.93 dBm (its CG loads fb, and its input current adds IM3 there),
  and at 1.5x to -13.61; the pair at 1.25x head current with Mn narrowed lowers the core to
  -11.70 dBm and puts the stack 70 mV over the supply at ss_hot_rclow; R_L at 1.5x lowers it to
  -11.79. More degeneration (gm R times 1.3 at the balun's current) lifts both sides by about
  3 dB and the whole to -11.99 dBm, but raises the balun's noise. At the study's best point (R_L
  0.75x with R_F rematched, degeneration 1.3x, 0.14 pF off C_in) the scratch decks read NF
  4.45 dB at ss_hot, IIP3 -11.52 dBm at ss_cold and -11.96 at ss_hot, S11 -13.87 dB at ff_hot.
  Not fixed: the next lever is the core's own intercept at a fixed swing and load,
  or a balun input whose noise is not tied to the resistance it puts on fb.

- **The head device left saturation at two crossings** (design review R16, R19). `make
  crossings` (extracted core): head margin -33 mV at ss_hot_rclow and 11 mV at ff_hot_1v7.
  Cause: Mp's gate tap was a fixed 0.273 of vdd, so where the gm*R bias raises the stack current
  (low resistors) or vdd is low, Mp's V_SG lifted hs. The `headroom` bench now prints Mp's margin
  (from a replica finger of Mp in the bench) and the stack's spare, vdd - (x + V_DSAT(Mp) + 0.1 +
  V_DSAT(Mh) + 0.05 V). With the old tap Mp read 205 mV at ss_hot_rclow and 62 mV at ff_hot_1v7,
  and the stack's sum overran the supply by 77 mV at ff_hot_1v7, so no tap alone could give both
  devices their margins there (scratch copies of the headroom decks that `signoff sim` wrote at
  each corner, extracted core, 2026-12-23). Two changes, both kept:
  - Head density. Mh and vbp's reference P3 run at a quarter of PU's density (PH, four fingers of
    w 20 per I_u: Mh 252 fingers, P3 two), and the balun's two copies on vbp (Mpc, Mpg) are PH too,
    so their currents stay as they were. The factor came from scratch copies of the headroom
    decks, first with the old tap: Mh's V_DSAT at ff_hot_1v7 read 0.317 V at PU's density, 0.242
    at half and 0.207 at a third. With the new tap a third left Mh 48 mV at ff_hot_1v7 (a miss)
    and a quarter 59 mV (V_DSAT 0.185 V), Mp 120 mV. Kept at a quarter, the least factor that
    meets both devices' budgets at every corner run. Fingers of w 80 failed Magic's DRC (LU.3, 18 places: the middle of a
    finger over 15 um from the ring's n-tap), so Mh is drawn as four rows of 63 fingers of w 20.
  - Tracking tap. A branch of I_u runs from vdd through two RU to pr, then through a diode Mpr at
    Mp's density (w 3.17, 200 um at 63 I_u) into an NU on vbn. Its gate, ptap, feeds Rgp, so hs
    settles near pr and Mh keeps V_SD = 2 I_u RU, which follows the bias's overdrive. With Rgp at
    ~0.24 Mohm (the old divider's source resistance added) the `startup` bench read 1000 at
    ss_cold: the current settled 3.6 us after the ramp and 1.95 us after enable, but the two final
    currents differed by over 2 %. Cause: while en is low the branch stops and ptap rises, so gp
    came back through Rgp*Ccp (~1.8 us), and at its lower V_SD the head's current follows gp. Rgp
    at ~0.15 Mohm read 2.43 us and at ~74 kohm 1.41 us (scratch copies of the startup deck), and
    the loop margin at ss_cold, code 11, moved by under 0.3 deg between the three. Kept ~74 kohm,
    whose corner with Ccp is still 30 times under the follower's. The tap is kept because it
    holds Mh's V_SD where a fixed fraction of vdd cannot, at no cost to S11, NF or IIP3 at the
    worst locked corners (below).

  Figures with both changes (`signoff sim`, headroom bench, extracted core, 2026-12-23; the
  crossings with signoff/crossings.toml), in mV:

  | corner | Mh margin | Mp margin | stack spare | old tap: Mh, Mp (scratch) |
  |---|---|---|---|---|
  | ss_cold | 176 | 562 | 588 | 236, 407 |
  | ss_hot | 140 | 297 | 287 | 126, 205 |
  | tt | 148 | 450 | 448 | 218, 251 |
  | ff_cold | 159 | 627 | 636 | 329, 308 |
  | ff_hot | 82 | 286 | 218 | 113, 117 |
  | ss_hot_rclow | 123 | 110 | 82 | -33, 205 |
  | ff_hot_1v7 | 59 | 120 | 29 | 11, 62 |
  | ss_cold_rclow | 187 | 440 | 477 | 139, 405 |
  | ff_cold_rchigh | 157 | 744 | 750 | 436, 304 |
  | ff_hot_rchigh | 92 | 470 | 413 | 290, 109 |

  Every budget of the stack is met (Mh >= 50 mV, Mp >= 100 mV). The same runs on the old tap
  for comparison (`signoff sim` on a clean copy of the previous commit, extracted): S11 at ff_hot
  -14.09 dB (was -12.84), -15.72 at ff_cold (was -14.60); gain at 500 MHz 28.59 dB at ff_hot (was
  27.40); NF 4.28 dB at ss_hot (was 4.32, still a miss), 3.41 at tt (was 3.38), 2.54 at ff_cold
  (was 2.44), 4.05 at ss_hot_rclow (was 4.08); IIP3 at ss_cold -12.42 dBm whole (was -12.90, still
  a miss) and -10.98 dBm at the core (was -11.42); loop margin at ss_cold, code 11, 56.3 deg (was
  58.5); start-up 1.41 us at ss_cold and 1.07 us at ff_cold; bias loop 87.7 deg at ss_cold and
  89.4 deg at ff_cold (`ac`, `noise`, `iip3`, `stability`, `startup`, `bias_loop`). Mp's larger
  V_SD lowers its output conductance and raises the loop gain, which helps S11 and the core's
  IIP3. The cost: the stack now runs under 63 I_u where Mh's V_SD is well under P3's V_SG (its
  output conductance at L 0.35 um): the supply current reads 11.76 mA at tt (was 12.03), 6.73 at
  ss_cold (7.09) and 12.02 at ff_cold (12.88), which costs NF at tt and ff_cold by 0.03-0.10 dB.
  Not run on the new tap: `make crossings` as a whole, the `tran` bench, `stability` at codes 00-10
  and the other corners, `iip3` away from ss_cold, and the whole sign-off.
  Run since, on the kept circuit of the next entry (commit 7ca147f): `make crossings` as a whole
  (doc/crossings.md: Mh 59 mV at ff_hot_1v7 and 122 mV at ss_hot_rclow, Mp 109 mV at
  ss_hot_rclow and 119 mV at ff_hot_1v7, the least of each), and the whole sign-off (README).

- **NF and IIP3, the round after the joint study** (design review R14-R23). Each change below
  is one recorded attempt at the rows nf and iip3, built on the drawn core and run with `signoff
  sim` at single corners (extracted core, 2026-12-23; `--out` folders of worktrees, so runs of
  different attempts did not share a folder). The core's IM3 split by mechanism
  (doc/core_im3.md, `make im3split`) named the levers: Mp's output conductance over x's swing
  at ss_hot and the follower's own V_GS curvature at ss_cold, and it showed that more stack
  current at the same gm lowers the core's figure.
  - NF attempt 10, IIP3 attempt 6: the tracking tap for Mp's gate and the head at a quarter of
    the unit's density (the entry above). NF 4.28 dB at ss_hot. IIP3 -12.42 dBm at ss_cold
    (core -10.98), -11.86 at ss_hot (core -10.61), and -12.33 dBm at ff_hot, where it had been
    met (-11.05): the higher loop gain swings fb more, and the CS side read -12.13 dBm there.
    Kept for the stack's margins, with the CS's load below.
  - NF attempt 11, IIP3 attempt 7: the follower and its sink 30 -> 45 units at the same
    density. NF 4.21 dB at ss_hot, S11 -14.50 dB at ff_hot (was -14.09). IIP3: the core at fb
    -9.74 dBm at ss_cold (was -10.98) and -10.10 at ss_hot, but the whole -12.22 and -11.70 dBm,
    because the larger fb swing lowers both balun sides (CG -7.72, CS -9.22 dBm at ss_cold), and
    -12.40 at ff_hot. Kept, with the next attempt. An earlier trial of 45 units (IIP3 (core)
    attempt 1) found no gain on the circuit of that time, with the old tap and the undegenerated
    balun.
  - IIP3 attempt 8: the balun's degeneration 1.33x at the same current (Reg RU/8 -> RU/6, Res
    RU/12 -> RU/9, one RU more in each gate replica). Alone on the tap: IIP3 -11.29 dBm at ss_cold,
    -11.33 at ss_hot, -12.08 at ff_hot (CS -11.99); NF 4.41 dB at ss_hot. With attempt 7: -10.99
    dBm at ss_cold, -11.12 at ss_hot, -8.92 tt, -9.06 ff_cold, and -12.14 at ff_hot (a whole run
    of that commit, `signoff run signoff/elm.toml` in a worktree); NF 4.34 dB at ss_hot. Cause of
    the ff_hot miss: the CS's V_DS at ff_hot is 0.46 V against a V_DSAT of 0.23 V (.op of that
    run's deck), and outn swings about 0.28 V at -34 dBm a tone, so the CS reaches triode. The
    same miss is in attempts 6 and 7 (runs at ff_hot of each).
  - IIP3 attempt 9: the CS's load RU/4 -> RU/5, which lifts outn by about 0.14 V at ff_hot and
    brings the CS's gain near the CG's. IIP3 -9.88 dBm at ff_hot (CS -5.62), -11.07 at ss_cold,
    -10.91 at ss_hot; NF 4.36 dB at ss_hot; the least gain 23.31 dB (ss_cold). Kept.
  - NF attempt 12: the input side redrawn (Layout step 5): C_in 1.822 -> 1.813 pF at tt, NF at
    ss_hot 4.283 -> 4.278 dB. Kept; what wiring can move is worth about 0.005 dB.
  - NF attempt 13: the pair 1.2x on attempts 6-9 and 12 (Mn 63 -> 76 NU, Mh 76 PH, Mp 12
    fingers, Ccn 13 and Ccp 5 units, R_L and R_F as they are). NF 4.20 dB at ss_hot, 3.34 at tt;
    S11 -11.58 dB at ff_hot (was -14.54), -12.72 at ff_cold; supply current 1.7 mA more at ff_hot.
    Not kept: the row still misses by 0.2 dB, and it spends the S11 margin that attempt 7 bought,
    power and some IIP3 (more stack current lowers the core's figure, doc/core_im3.md).
  The kept circuit's whole run (`signoff run signoff/elm.toml`, 2026-12-23, commit 7ca147f,
  extracted core): iip3 -8.73 tt, -11.07 ss_cold, -10.91 ss_hot, -8.37 ff_cold, -9.88 dBm ff_hot,
  met at every corner; nf 3.48 tt, 3.26 ss_cold, 4.36 ss_hot, 2.60 ff_cold, 3.69 dB ff_hot; S11
  -14.60 dB worst (ff_hot); power 23.34 mW at tt.
  Not reached: NF <= 4.0 dB at ss_hot. The core's transistors carry about 0.8 of F - 1 at ss_hot
  and grow with the input's capacitance towards 1 GHz; every step of gm (attempt 13) costs S11
  at ff_hot, and every cut in the balun's noise costs the balun's intercept or fb's load (the
  joint study). The next lever the study and the split name is outside these knobs: a balun
  input whose noise is not tied to the resistance it puts on fb, or Mp's output conductance
  (a longer Mp at a stated cost in the input's capacitance).

- **The follower's gain and the bias's noise at the top of the band** (design review R24-R26,
  R31, R33, R34). The whole run of 2026-12-23 (commit e81c623) read NF 4.36 dB at ss_hot, and
  at 1 GHz there F - 1 = 1.729: Mn 0.944, Mp 0.152, R_F 0.095, the follower and its sink 0.063,
  the balun 0.375, the bias 0.065 (M1A-D 0.049, P1A-D 0.015). fb over x read -2.72 dB at
  0.2 GHz and -3.15 dB at 1 GHz. Runs below are `signoff sim` at one corner (extracted core,
  2026-12-23, the working tree of this change, each in its own `--out` folder), or, where
  marked scratch, copies of the deck such a run wrote with the extracted cells edited as
  stated. A scratch copy of the `ac` deck also saved x and fb for fb over x.
  - Which entry carries the bias's part (scratch copies of the `noise` deck at ss_hot, one
    group of gates at a time fed from a copy of vbn through a noiseless 1 Mohm into 1 uF):
    the sink's 45 gates took the bias's part at 1 GHz from 0.065 to 0.0006 and F - 1 from
    1.729 to 1.644; the replica's NU (Mq1) left it at 0.065 and the tap's NU (Mpk) at 0.067;
    every vbn gate of the core together gave 1.644, the same as the sink alone.
  - Sink gate filter, kept. The sink's gates on their own node vbs, fed from vbn through a
    res_xhigh_po (w 0.69, l 3.1: 11.2 kohm at ss_cold, 8.3 kohm at ff_hot) into 20 nfet_01v8
    fingers of w 20, l 4 (about 11 pF at 0.7 V; corner 1.3-1.7 MHz). NF at ss_hot 4.23 dB
    (was 4.36). F - 1 at 1 GHz 1.648: Mn 0.944, Mp 0.152, R_F 0.095, the follower and its
    sink 0.063, the balun 0.358, the bias 0.0006. fb over x at ss_hot -2.69 dB at 0.2 GHz and
    -2.78 dB at 1 GHz (scratch `ac` copy): the sink's Cgd no longer feeds fb onto vbn. IIP3,
    whole / core at fb / CG side / CS side: ss_cold -9.07 / -6.14 / -6.04 / -6.29 dBm (was
    -11.07 / -9.53 / -4.75 / -6.65), ss_hot -10.17 / -9.06 / -4.00 / -3.70 (was -10.91 / -10.05
    / -3.44 / -3.52), ff_hot -9.44 / -7.39 / -4.96 / -5.47 (was -9.88 whole); every IM3 slope
    within 3 +- 0.3. The 11 pF on vbn of IIP3 (core) attempt 3 lost 3 dB; this filter holds
    only the sink's gates and gains 3.4 dB of the core's figure at ss_cold. The mechanism was
    not split. S11 over 0.2-0.8 GHz -19.65 tt, -18.46 ss_cold, -16.57 ss_hot, -14.59 ff_cold,
    -14.56 dB ff_hot; the least gain 23.56 dB (ss_cold). Loop margin 54.67 deg at ss_cold, code
    11 (`stability`, `--at rfsel=3`; 54.67 before). Start-up at ss_cold 1.61 us (was 1.41 us,
    under the 3 us aim); bias loop 83.3 deg at ss_cold (was 89.7). `signoff run signoff/elm.toml
    --only faults` on the same tree caught all three planted faults, and its clean copy's rows
    read nf 3.37 tt, 3.14 ss_cold, 4.23 ss_hot, 2.52 ff_cold, 3.59 dB ff_hot; iip3 -7.59, -9.07,
    -10.17, -7.57, -9.44 dBm; startup 1.39, 1.61, 1.86, 1.22, 1.55 us; power 23.33 mW at tt;
    every other locked row met (extracted core). `signoff run signoff/elm_core.toml` passed
    (core_s11 -14.56 dB worst, at ff_hot; the layout fault caught at -3.26 dB). Not run: the
    crossings and the whole `signoff run signoff/elm.toml`.
  - Msf's body on its own source, not kept at first (kept in the next entry, where the cause
    of its IIP3 miss was found in the bench). Msf in an isolated p-well over a deep n-well on
    vdd, with its body on fb, and its replica finger Mrs in a p-well of its own with its body on
    sref, over the same deep n-well (drawn, Layout step 6). Magic extracts about 30 fF of the
    well's junction on fb (fb to vdd 42.7 fF before, 72.2 fF with the well; `signoff extract`),
    against 86 fF at ss_cold and 59 fF at ff_hot by the kit's pw2dn model for the 205 um2,
    67 um p-well, so the missing part went into design/lna.spice as that diode (area 110 um2,
    perimeter 67 um) for these runs. With the filter: fb over x at ss_hot -2.02 dB at 0.2 GHz
    and -2.15 dB at 1 GHz; NF at ss_hot 4.14 dB; F - 1 at 1 GHz 1.596 (the balun 0.299, the
    follower and its sink 0.069, the bias 0.0007). S11 -18.87 tt, -22.57 ss_cold, -18.97
    ss_hot, -13.47 ff_cold, -14.42 dB ff_hot. The loop gain rose, so R_in fell: Re Z at the pin
    at 200 MHz went from 43.3 to 40.7 ohm at tt, 48.2 to 44.8 ss_cold, 53.0 to 49.4 ss_hot, 35.2
    to 33.4 ff_cold and 43.5 to 41.4 ohm ff_hot against the filter alone, so R_F about 7 %
    higher would hold the same match; R_F's code map was not changed. IIP3 failed: at ss_cold
    the output's IM3 grew 2.64 and 2.73 dB/dB between the two levels, outside 3 +- 0.3, so the
    row has no value (-11.08 dBm at -40 dBm alone), and fb's grew 2.07 dB/dB (-10.06 dBm at
    -40 dBm). At ss_hot the row read -11.14 dBm (met, slopes 2.76 and 2.72) with fb's slopes
    2.56 and 2.48 (-10.55 dBm at -40 dBm). The cause was read then as the body term, which cancels part
    of Msf's V_GS curvature at ss_cold (doc/core_im3.md, row 3d). That reading was wrong: the
    next entry traces the slopes to the kit's diode element in the 40 ps transient, not to the
    junction or the body term. Scratch copies of the extracted deck (the body moved,
    the whole junction as one diode of 200 um2) read the same trend: alone, the core at fb
    -11.78 dBm at ss_cold (slopes 2.50, 2.59) and NF 4.29 dB at ss_hot; with the filter -10.16
    dBm whole at ss_cold and -10.14 at ss_hot. Not run on it: `iip3` at ff_hot, `stability`,
    `startup`. Decided then: the 0.09 dB of NF it adds at ss_hot did not pay for a row
    that could not be measured at ss_cold.

- **NF attempts 14-18: the filter, the body tie, the pair and the balun's bypass together**
  (design review R24-R27, R30-R34). Each attempt below builds on the one before; runs are
  `signoff sim` at one corner (extracted core, bias and balun schematic, 2026-12-23), each
  in its own `--out` folder of a scratch working tree, unless marked scratch deck.
  - NF attempt 14: the sink's gate filter (the entry above). NF 4.23 dB at ss_hot. Kept.
  - The body tie's IIP3 miss was the bench's, not the circuit's. The junction of the body
    tie's p-well stood in design/lna.spice as the kit's pw2dn diode. At ff_hot, scratch copies
    of the `iip3` deck with that diode read, at the lower level and with the output's IM3
    slope: 40 ps steps and the default reltol (the bench) -11.55 dBm, slope 2.34 (no row
    figure); 10 ps, default reltol -9.89 and -9.75 dBm (two levels), slope 2.9; 40 ps,
    reltol 1e-4 -9.30 and -9.77; 20 ps, 1e-4 -9.35 and -10.08 (the two levels 0.7 dB apart,
    24 min); 10 ps, 1e-4 -9.57 and -9.75 (26 min). The same deck without the diode read
    -9.42 / -9.38 dBm with the bench's steps and -9.41 / -9.38 with 10 ps and reltol 1e-4,
    slopes 3.07: 0.01 dB apart. By hand, the junction's third-order current at fb's swing is
    about three orders below fb's own IM3 (its capacitance moves by a few per cent over the
    swing), so the junction is physically linear here; the diode's charge model is what the
    transient steps resolve badly. Fix: the part of the junction that extraction misses is a
    linear capacitor, Cw_dnw (63 fF, fb to vdd), beside the drawn core, as extraction itself
    treats the rest. The estimate: the kit's pw2dn model at tt bias gives 104 fF for the drawn
    p-well of both wells (301 um2, 77 um), and the extraction's fb to vdd grew from 42.7 to
    84.0 fF with the wells drawn, so 104 - 41 = 63 fF is added. The bench itself was not
    changed: its fast settings agree with the accurate ones wherever the circuit has no diode
    element (the Benches section), and on the kept circuit with the pair at 1.2x (before the
    balun's bypass) the `iip3` deck at ss_cold with 10 ps and reltol 1e-4 read -9.56 dBm,
    slopes 3.19 and 3.17, against the bench's -9.57.
  - NF attempt 15: Msf's body on fb and Mrs's on sref, each over deep n-well (drawn, Layout
    step 7), with the filter and Cw_dnw. NF 4.15 dB at ss_hot; fb over x at ss_hot -2.03 dB
    at 0.2 GHz and -2.16 dB at 1 GHz (was -2.69 and -2.78 with the filter alone). IIP3
    -9.72 dBm at ss_cold, -10.36 at ss_hot, slopes within 3 +- 0.3. Kept.
  - NF attempt 16: the pair at 1.2x (attempt 13's sizes: Mn 76 NU, Mh 76 PH, Mp 12 fingers,
    Ccn 13, Ccp 5), with Mpr unchanged since Mp's width per unit current is the same (R32),
    on attempt 15. NF 3.99 dB at ss_hot; IIP3 -9.57 dBm at ss_cold, -10.28 at ss_hot, -9.47 at
    ff_hot; S11 -11.65 dB at ff_hot over 0.2-0.8 GHz. Kept: the body tie's loop gain gave back
    the match that attempt 13 spent.
  - NF attempt 17: R_F 0.6 RU higher, to spend the body tie's loop gain on noise rather than
    on R_in. NF 3.91 dB at ss_hot; S11 -10.8 dB at ff_hot, over the -11 dB aim. Not kept; R_F's
    code map is unchanged.
  - NF attempt 18: the balun's degeneration bypassed towards 1 GHz (the Balun section): 0.72
    pF across each of Reg and Res gave NF 3.82 dB at ss_hot, but the gain's fall from 0.2 to
    1 GHz grew to 2.28 dB at ss_cold (aim 2 dB), where the core's own gain falls least; 0.97 pF
    gave NF 3.76 dB at ss_hot and a fall of 1.38 dB at ss_cold. Kept at 0.97 pF.
  The kept point (attempts 14-16 and 18; `signoff sim` at each corner, extracted core,
  2026-12-23, the tree that became commit 40d3e40): NF 3.03 tt, 2.74 ss_cold, 3.76 ss_hot,
  3.29 dB ff_hot; IIP3 -8.02 tt, -10.78 ss_cold, -10.75 ss_hot, -9.74 dBm ff_hot (ff_cold was
  run for NF and IIP3 with 0.72 pF only: 2.32 dB, -7.68 dBm); S11 over 0.2-0.8
  GHz -15.71 tt, -21.32 ss_cold, -16.12 ss_hot, -12.34 ff_cold, -12.04 dB ff_hot; the least
  gain 27.33 dB (ff_hot); the gain's fall from 0.2 to 1 GHz 0.01 tt, 1.38 ss_cold, -0.14
  ss_hot, 0.24 ff_cold, -0.93 dB ff_hot; loop margin at code 11 51.5 deg at ss_cold and 68.4
  at ff_hot; power 24.93 mW at tt; start-up 1.48 us tt, 1.59 us ss_cold; head margin 175.7 mV
  at ss_cold; bias loop 83.3 deg at ss_cold. Before the bypass, F - 1 at ss_hot, 1 GHz was
  core 1.170, balun 0.317, bias 0.0006. The whole run of this point is in the README.

## Balun (design/balun.spice)

- **The CG gate bias was too high.** Two stacked diode NUs put it near 1.5 V
  (vbn measured 0.7 V, not the 0.55 V assumed), leaving the bias PU about
  0.08 V at ss_cold. Fix: one diode NU over 3 RU.

- **The degenerated balun cost the R_F loop 2.4-2.7 deg at its high crossing.**
  `stability` bench, code 11 (signoff sim, schematic): 41.0 deg at ss_cold
  against 43.5 with the first balun (a copy of the project with that balun,
  same run), 46.5 tt (49.2 before), 45.4 ss_hot (48.3), 47.8 ff_cold (50.4),
  56.0 ff_hot (58.7); codes 01 and 10 at ss_cold stay 45.1 deg. The worst
  crossing is the pin-open high one, near 1.4 GHz, not the 117 kHz one
  (45.1 deg): the first balun's CG loaded fb with about 90 ohm, resistive,
  which damped the follower's output there; the degenerated CG presents about
  190 ohm. A series R-C from fb to vss in the balun (RU/4 with a 20 x 20 um
  MIM, or RU/8 with 30 x 30 um) gave back only 0.8 and 1.8 deg while loading
  fb in band, which costs the core's intercept (attempt 3): not kept. Open:
  the loop_pm row (signoff/pending) needs the follower's high crossing seen
  to as well as the low one.
- **The balun's gain fell across the band where the core's noise is referred through it**
  (design review R27, R30). At ss_hot the balun gave 6.63 dB from fb to the output at 0.2 GHz
  and 5.56 dB at 1 GHz, and its part of F - 1 grew from 0.200 to 0.375. Its degenerations
  (Reg RU/6 on the CG, Res RU/9 on the CS) set the sides' intercept at the band's middle, where
  the iip3 bench's tones sit, and cost gain over the whole band. Fix: a MIM capacitor across
  each degeneration, so each side's degeneration gives way towards 1 GHz (RU/6 and RU/9, about
  185 and 123 ohm at tt, against 0.97 pF: zeros near 0.9 and 1.3 GHz), which lifts the gain towards 1 GHz where
  the core's gain falls. The side's current, its load and its noise referred to fb are
  unchanged at low frequency, so R30's current-source load was not needed. A first cut on the
  circuit before the body tie (0.72 pF across each, scratch working tree): NF 4.18 dB at ss_hot
  (was 4.36), the balun's part at 1 GHz 0.260 (was 0.375), the gain's fall 1.40 dB at ss_hot,
  IIP3 -11.65 dBm at ss_cold (the aim -11.5, the locked row -12); further trials of that tree
  on that circuit were not recorded. On the kept point (NF attempt 18, Core section) 0.72 pF
  left a fall of 2.28 dB at ss_cold and 0.97 pF 1.38 dB; IIP3 at ss_cold -10.78 dBm with
  0.97 pF (the core, CG and CS at fb -7.45, -6.91 and -7.45 dBm with 0.72 pF). The bypass
  leaves the sides' DC as it was: V_DS against V_DSAT (scratch `op` copies of the `ac` deck of
  `signoff sim` at each corner, 2026-12-23, commit a17c48c) CG 387 / 210 mV and CS 592 / 227 mV
  at ff_hot, CG 355 / 207 mV and CS 519 / 224 mV at the crossing ff_hot_1v7.

## Whole amplifier (design/lna.spice)

- **S11 above 0 dB near 0.63 GHz.** `ac` bench, tt: S11 +14.7 dB, the IP's
  vdd +16 dB over the source EMF. Cause: the 40 pF supply decap resonated
  with the 1.0 nH vdd and 0.5 nH vss bond wires in band; the single-ended
  transconductor's ground is in its input loop. Fix: a 6 ohm poly resistor
  (about sqrt(1.5 nH / 40 pF)) in series with the decap; S11 -19.9 dB worst
  over 0.2-0.8 GHz at tt after it.
- **IIP3, attempt 1: -18.5 dBm at tt** (`iip3` bench, -40/-34 dBm, slopes
  2.81). At -28/-22 dBm the IM3 slope read 1.4 dB/dB and the fundamental
  rose 3.4 dB for 6 dB: the balun was compressing. Cause: each balun side
  runs 1 mA at the bias unit's density (gm/I about 10 /V), so its input
  handles about 0.1 V while fb carries about 8 times the pin; the class-A
  output swing (1 mA into 139 ohm) is 0.14 V a side. Not fixed yet: the row
  stands in signoff/pending. The way on: degenerate both balun devices with R
  units (a resistor in series with the CG's coupler, an AC-coupled one at the
  CS's source on its own sink), about 2.5 mA a side, and less balun gain.
- **IIP3, attempt 2: the CG side's mechanism, and degeneration with the sink
  at the CG's source.** Node by node (a scratch copy of the `iip3` bench
  saving fb, scg, ncg, gcs and both outputs; -40 dBm per tone, tt, schematic):
  fb's IM3 sat 64/69 dB under its tones, scg (the CG's source) 66/60 dB, ncg
  (its gate) carried only 1.2 mV of tone, yet outp's IM3 was 37 dB under. The
  CG alone driven by ideal sources at the same 25 mV read 55 dB, as linear as
  the CS alone (57 dB): the device is not the cause. The difference frequency
  is: scg carried 2.9 mV at 10 MHz against fb's 0.84 mV. The CG's own
  second-order current at 10 MHz meets a node that is open there (the sink is
  a current source; the 40 pF coupler is about 400 ohm at 10 MHz), so it
  becomes v_gs at 10 MHz and remixes with the tones through the CG's gm2
  (about 2 uA of IM3 current by hand, of the 4 uA seen); the sum frequency
  (0.9 mV at 1.01 GHz on scg) adds the rest. The CS's gate is driven
  straight from fb and has no such node; its IM3 in the whole amplifier comes
  from fb's own 10 MHz and 1 GHz content (the core's second order, about 1 mV
  each) remixing in its gm2. Fix tried: both sides degenerated with R units
  (CS 20 NU on RU/20, CG 20 NU behind RU/6 in series with its coupler, loads
  RU/4), the sink left at the CG's source: whole -11.75 dBm at tt (from
  -18.5), but the balun's share of F-1 at 500 MHz rose from 0.10 to 0.31, of
  which the CG's sink 0.16: at a degenerated source the sink's noise current
  has nowhere to go but through the CG (RU/8 and 10 NU: -12.8 dBm, 0.19).
- **IIP3, attempt 3: the sink moved to the fb side of the CG's resistor.**
  fb -> Ccg -> cga -> Reg -> scg, the sink on cga, where the coupler and fb
  (about 30 ohm) take most of its noise current; the CG's DC then crosses Reg,
  so its gate replica sits on more RU. CG and CS 20 NU (CS on RU/20, CG behind
  RU/10), loads RU/5 and RU/8: tt -12.9 dBm, balun share 0.12, the sink's
  share 0.001; ss_cold -15.3 dBm (scratch iip3 and noise decks, -40 dBm,
  schematic). At ss_cold the CG ran 1.1 mA with its sink at V_DS 0.20 V
  (the replica's 5 RU drop only 0.34 V there): 7 RU gave -14.8 dBm. A
  finding for the core: with a linear load on fb in place of the balun (a
  scratch deck, 40 pF into 87 or 160 ohm) fb's own figure reads -13.4 and
  -10.9 dBm at tt, not the -7.5 dBm read with the first balun, whose CG drew
  an IM3 current from fb (about 4 uA into fb's ~20 ohm) that partly cancelled
  the core's own; fb's figure moves by about 1 dB with the balun's load.
  A high-pass at the CS's gate (Rcs of 1 or 2 RU from its replica, corner
  26-52 MHz) to keep fb's 10 MHz out made both fb and outn worse (-13.3 and
  -12.8 dBm at ss_cold against -12.2 and -14.0): the CS then loads fb at
  10 MHz.
- **IIP3, attempt 4: more degeneration, and the CG's triode at ff_hot.**
  A sweep of the CS's and CG's resistors, currents and loads (scratch decks at
  tt and ss_cold) traded the balun's noise against its intercept: the share at
  tt ran 0.12-0.18 for a whole of -12.9 to -11.1 dBm at tt. Chosen: CS 18 NU
  on RU/12 (replica on 1.5 RU), CG 20 NU behind RU/8 with its sink on cga,
  replica on 7 RU, loads RU/3. At ff_hot this put outp at 1.07 V against scg
  0.77 V: the CG in triode, outp's IM3 48 dB under its tones, whole -14.2 dBm
  (ff_cold -13.1). Fix: loads RU/4 (outp 1.28 V, scg 0.78 V at ff_hot; the
  sink keeps V_DS 0.25 V at ss_cold). Figures
  (`signoff sim ... iip3`, schematic, pin-referred): whole -11.68 tt, -13.32
  ss_cold, -12.77 ss_hot, -11.37 ff_cold, -11.61 ff_hot (met at tt, ff_cold,
  ff_hot); core at fb -11.24, -12.61, -12.28, -10.54, -11.15; CG side -2.39,
  miss (outp's IM3 slope 3.36 at ss_cold), -3.52, -3.29, -2.82; CS side
  -0.46, -3.18, -2.90, miss (one IM3 side of outn more linear than fb's at
  ff_cold), -2.05. Each balun side meets its -5 dBm budget where it is
  defined; the whole misses at ss_cold and ss_hot because the core at fb
  (-12.6, -12.3 dBm) misses -12 by itself. Cost: the balun's share of F-1 at
  500 MHz is 0.145 at tt (0.109 ss_cold, 0.196 ss_hot, 0.103 ff_cold, 0.22
  ff_hot; scratch .noise of the noise bench's deck, schematic), over its 0.10
  budget, against 0.10 tt, 0.14 ss_hot and 0.16 ff_hot for the first balun:
  the two resistors (CS 0.04, CG 0.02 at tt) and loads. Meeting both needs
  more balun current than 4 mA or more gain ahead of fb.

## Benches

- **The first IIP3 levels were too high** (see above): the bench now uses
  -40 and -34 dBm, where the slope check passes (2.8 dB/dB at tt).
- **The `tran` bench's tone was measured at 0.42 ns steps.** A -40 dBm tone
  on volt-level DC nodes passes ngspice's error control at coarse steps. Fix:
  the step is held to 40 ps for the whole run (80 s at tt).
- **The `startup` figure read the en edge as unsettled.** The final window
  for the ramp ended on the first sample after en fell. Fix: the window ends
  50 ns before the edge (elm/post.py).
- **The stand-in mixer's tail sat at 85 mV** with 0.9 V on its gates. Fix:
  1.1 V on the gates, tail at 0.25 V.

- **The planted fault rf1_switch_gate_to_vss no longer applied.** Its patch's context still
  held the R_F units as res_high_po w=2 l=5.6 after the unit moved to res_high_po_2p85 l=8.5
  (`git apply --check` and `patch --dry-run` both refused it at that commit already), so the
  fault could not run. Fix: the patch rewritten against the current design/buffer.spice, same
  slip (XS1's gate on vss); on a copy of the project, stability at ss_cold, rfsel 2 read
  rf_code_map 179.7 % (signoff sim, schematic): caught.

- **The iip3 bench took 6 min 47 s at ss_cold.** Both transients stepped at 10 ps with reltol
  1e-4 for 300 ns, far finer than the FFT needs: it resamples the last 200 ns onto 8192 points
  and accepts simulator steps up to 98 ps. Fix: 40 ps and ngspice's default reltol, with the
  record kept at 300 ns. `signoff sim signoff/elm.toml iip3 --corner C --samples 0`, extracted
  core, two runs at a time on this machine beside other users' runs; the old figures on commit
  241ce75 (ss_cold's from a run on that commit before this change), the new on commit 9575930:

  | corner | transient | time (s) | iip3 (dBm) | core | CG side | CS side |
  |---|---|---|---|---|---|---|
  | ss_cold | 10 ps, reltol 1e-4 | 407 | -11.067 | -9.530 | -4.754 | -6.646 |
  | ss_cold | 40 ps | 123 | -11.078 | -9.543 | -4.761 | -6.653 |
  | ss_hot | 10 ps, reltol 1e-4 | 420 | -10.910 | -10.053 | -3.436 | -3.519 |
  | ss_hot | 40 ps | 109 | -10.919 | -10.063 | -3.444 | -3.522 |
  | ff_hot | 10 ps, reltol 1e-4 | 410 | -9.882 | -8.033 | -5.139 | -5.622 |
  | ff_hot | 40 ps | 119 | -9.895 | -8.047 | -5.162 | -5.625 |

  Every figure moved by 0.023 dB or less and every IM3 slope stayed within 3 +- 0.3. A shorter
  record did not hold. A 100 ns window puts 490, 500, 510 and 520 MHz on neighbouring bins,
  which the Hann window mixes (elm/iip3.py now refuses that). With a raised cosine of four to
  seven periods in 100 ns instead, whose leakage falls four or more bins away, and with a 200 ns
  Hann window ending at 220 or 250 ns, the CG side moved by 0.10 to 0.37 dB at ss_cold (scratch
  copies of the deck under plain ngspice, 40 ps): fb's DC is still settling there, and the split
  figures follow the window's place in the record. An 80 ps step moved the core's figure by
  0.08 dB at ss_cold (same scratch copies), too near the 0.1 dB allowed.
- **The iip3 bench read a diode element badly.** With the body tie's well junction as the
  kit's pw2dn diode on fb, the bench's 40 ps transient gave an IM3 slope of 2.34 at ff_hot
  and figures that moved by up to 2 dB with the step and reltol (NF attempt 15's note, Core
  section, has the runs). Without the diode the bench and 10 ps with reltol 1e-4 agree within
  0.01 dB. Fix: the junction's missing part is a linear capacitor (Cw_dnw); the bench is kept
  as it is, and a diode element on a signal node is not used in the product.
- **The rf1_switch_gate_to_vss patch was re-made for design/buffer.spice's shifted lines** when
  the code map moved to design/rf_codes.toml (same slip, XS1's gate on vss, and its header).
  On a copy of the project with the patch applied and the layout built again, stability at
  ss_cold, rfsel 2 read rf_code_map 180.56 % (signoff sim, extracted core, commit 5a4cc2d):
  caught.

## Layout (layout/core.tcl)

- **Every via of the first drawing was open.** `signoff extract`: 393 nets
  in the layout against 26. Cause: the script inset each via cut by its
  metal enclosure on all sides, so a via on a 0.26 um stripe was drawn under
  Magic's 0.26 um minimum and Magic wrote no cut for it in the GDS. Fix: a
  via is inset only as far as its minimum size allows (the enclosure is then
  taken in the other direction).
- **fb shorted to vdd.** `signoff extract` after the via fix. Cause: the
  script placed the via pads of the source/drain stripes at a pitch of l +
  0.29 um, but the generator draws the l = 0.15 um devices at 0.48 um (the
  contacted pitch); along Msf's 30 fingers the pads drifted onto the
  neighbouring stripes. Fix: pitch max(l + 0.29, 0.48).
- **Riser clashes.** Three row-B via stacks landed on row-A risers (fb on
  sref, gsf on rf0, n2 on fbk). Fix: row B drops its risers in metal4, so
  the rows cross freely; a stack that would land on a row-A riser steps
  aside along its own track; the script checks every riser pair and stops
  on a clash.
- **A trial resize broke the drawing twice.** The script run with Mn and Mh
  at 56-60 fingers, four R_L units, Ccn of 9-10 units, C_L of 16 and C_sf of
  3 (design files changed to match, in a copy): first Magic met3.2 (16) and
  KLayout m3.2 (1) in the channel, where a stack stopped 0.1 um short of a
  riser of its own net (the clash check skipped same-net shapes); then the
  rf1 stack found no free place among the replica tap's risers. Fix: a
  same-net shape must touch or keep 0.3 um; the replica tap moved to the
  left end of row A, under the array, where row B has few risers. The trial
  resize then matched in LVS with no DRC violation.
- **A coupler column of one unit was open.** LVS: Ccp's fourth unit (a
  column of one) had no top plate connection. Cause: the generator brings
  the top plate out to the column ends only between units; a single unit
  has no stub. Fix: the top-plate join is drawn from the column's centre.
- **The vss shield tracks were missing.** Tracks are drawn where risers
  land; the shields have none. Fix: every vss track is drawn the whole
  channel length and joined at both ends.
- **Metal3 spacing after both-end gate feeding.** `signoff run
  signoff/elm_core.toml`, drc: Magic 158 met3.2 and KLayout 6 m3.2. Cause:
  on the two-finger switches the body riser sat 0.265 um from the new right
  gate column. Fix: the body riser at the device's centre; Magic and KLayout
  then report no violation.
- **C_S hung on long, thin metal.** The first placement fed C_S's gates
  from one end of 215 um metal1 straps through one 0.38 um riser: some ohms
  in series with a capacitor that must stay under 6.4 ohm at 200 MHz (wire
  resistance is not extracted, pex is capacitance only, so no simulation
  showed it). Fix: C_S beside the head Mh, its gate straps fed from both
  ends by via columns, a 2 um gate riser, hs on a 2 um track.
- **Extracted S11 worse than the schematic's.** Core bench at tt (`signoff
  sim signoff/elm_core.toml core`): -17.3 dB extracted against -20.4 dB
  schematic (the schematic without its wire-load estimates). x to gn was
  25 fF (the x track next to gn's), Miller-multiplied at gn: a vss track
  between them, the clamp's drain and source risers 1 um apart and no
  right-hand gate column on Mn (only straps over 40 um long are fed from
  both ends) took it to 13.6 fF, most of the rest inside the devices; with
  the replica tap moved to the left end of its row, tt reads -17.7 dB. What remains, measured on the core bench's own deck
  at tt: with every extracted wire capacitance removed the extracted core
  reads -18.6 dB; with the schematic's junction areas put back on its
  devices as well, -20.25 dB. So about 1.65 dB comes from the drawn
  junction areas (shared diffusions: about half the schematic's per-finger
  ad, as) and the rest from wiring, of which the largest single parts are
  x to gn and Ccn's bottom plate (gn, metal3) to the substrate, 124 fF,
  which the bottom-plate-on-the-gate orientation brings. Not fixed: the row
  holds with 3.2 dB to spare at its worst corner (-13.2 dB at ss_hot;
  extracted, `signoff run signoff/elm_core.toml`).
- **The resized core missed its match row at ff_hot.** core_s11 (extracted)
  as the core's sign-off run gave it after the resize to 63 fingers (ff_hot
  rerun here on the core bench, `signoff sim`: -9.964 dB): tt -11.6, ss_cold -13.6, ss_hot -10.9, ff_cold -10.3, ff_hot -9.96 dB (row:
  at most -10), against -15.6, -17.9, -13.7, -12.1, -12.8 on the schematic; NF
  at ss_hot 4.47 dB extracted against 4.12 (noise bench, `signoff sim`).
  Where the capacitance sits (`signoff extract`, the extracted capacitors
  summed by net pair): gn to vss 214 fF, of which Ccn's bottom plates 166 fF
  (Ccn drawn alone by the script's own procedure and extracted) and Mn 36.5
  fF (Mn drawn alone); gp to vss 83.5 fF (Ccp's bottom plates about 60, scaled from Ccn's by unit count); in to
  vss 51.7 fF (Ccn's top plate 22.5 of it); x to gn 24.5 fF, of which 18.2
  inside the drawn Mn and 1.3 inside the clamp; x to gp 7.5 fF (6.9 inside
  Mp); gp to hs 17.2 fF (16.3 inside Mp); x to vss 95 and to hs 29 fF. A bare
  63-finger generator cell of Mn has 24 fF from its gate to its source and
  drain stripes (the li and metal1 stripes beside the poly), so most of the
  gate-to-drain coupling is in the device as the kit draws it. What each part
  costs, measured on the core bench's own deck at ff_hot (extracted, rerun by
  hand with groups of extracted capacitors deleted; not a layout):
  every wire capacitor deleted -11.19 dB; only x to gn and gp deleted -10.74;
  every capacitor from in, gn, gp to another net deleted -12.29 (on the
  layout of step 2 below, which reads -10.04 with all of them); only in,
  gn, gp to ground deleted -11.22; x to ground deleted -8.94 (worse: x's
  capacitance lowers the loop gain at the top of the band, where the input's
  real part is under 50 ohm). x's drain junctions are drawn shared (94.5 um2
  against the schematic's 186 um2 at ad = 0.29 W a finger): the extracted
  core with the schematic's junctions on x's fingers reads -10.72 dB, and
  with no wire capacitance as well -12.23. The same at ss_hot on the noise
  bench (the layout of step 1 below, 4.47 dB with all of them): every wire
  capacitor deleted 3.95 dB, the input side's 4.11, in, gn,
  gp to ground 4.25, x to gn and gp 4.33, x's 4.36. So the part that wiring
  and placement can move is small against the couplers' bottom plates, the
  devices' own gate-to-drain coupling and the shared drains.
- **Layout attempt 1 (short drain contacts on Mn and Mp), not kept.** The
  generator's metal1 drawn on the stripes only over the bands (via coverage
  25 %): x to gn 24.5 -> 21.8 fF, x to gp 7.5 -> 7.0, but x to vss 95 -> 60
  and x to hs 29 -> 14.6: core_s11 ff_hot -9.65 dB, ff_cold -9.87 (core bench,
  `signoff sim`, extracted), both worse. Cause: x's capacitance to ground
  helps the match at the fast corners more than the Miller coupling hurts it.
  Reverted.
- **Layout step 1: Mn's gate and drain risers apart.** Where a device's gate
  straps are fed from both ends, the source riser now stands next to the
  right gate column and the drain riser beyond it (Mn: a vss riser between
  gn and x, which ran 0.5 um apart for about 30 um): x to gn 24.5 -> 22.7 fF;
  core_s11 ff_hot -9.997 dB (core bench, `signoff sim`, extracted).
- **Layout step 2: the input side short.** Row B reordered: Mp's tap (Rpt1,
  Rpt2, Rgp), then Ccp with its `in` riser from its last column, then Ccn
  with its `in` riser from its first, so the two risers stand together: the
  in track 137 -> 35 um, gp 162 -> 46 um, gn 62 -> 128 um. in to vss 51.7 ->
  41.0 fF, gp to vss 83.5 -> 74.0, gn to vss 214.8 -> 222.8: ff_hot -10.04 dB
  (same run). A top-plate riser from a one-unit column is drawn up to the
  column's centre, where the top-plate join starts.
- **Layout step 3: bands off the gate straps, risers apart.** The drain band
  stands 1 um below the top gate strap on stripes of 5 um and wider (Mn drawn
  alone: x to gn 18.2 -> 17.1 fF), the clamp's x and gn risers 3 um apart
  (were 1), Mn and Mp 3 um apart (were 1.5, Mn's drain riser beside Mp's
  gate riser): x to gn 20.6 fF, x to gp
  7.6. `signoff run signoff/elm_core.toml` (extracted): core_s11 tt -11.80,
  ss_cold -13.77, ss_hot -11.03, ff_cold -10.43, ff_hot -10.10 dB; DRC clean
  in both decks, LVS match, the layout fault caught.
- **Layout step 4: one gn riser less.** The clamp's source joins Mn's left
  gate column in metal2 inside row A, and Rgn's gn end faces Mn: x to gn 20.1
  fF, gn to vss 220.8 fF. On the way, Magic met3.6 (3) and KLayout m3.6 (1):
  the removed riser's via2 pad stayed as a 0.2 um2 metal3 island; fix: a
  terminal joined inside row A draws neither riser nor pad. `signoff run
  signoff/elm_core.toml` (extracted): core_s11 tt -11.85, ss_cold -13.82,
  ss_hot -11.06, ff_cold -10.45, ff_hot -10.13 dB; DRC clean in both decks,
  LVS match, the layout fault caught (-2.43 dB at ff_cold). Whole amplifier on
  the extracted core: NF at ss_hot 4.44 dB (was 4.47; `signoff sim
  signoff/elm.toml noise --corner ss_hot`), S11 at ff_hot -10.13 dB, gain
  26.2 dB, s11_band -9.65 dB (`signoff sim signoff/elm.toml ac --corner
  ff_hot`). Tried in a copy and not kept: the vss track between gn and in
  moved below gp, -10.15 dB at ff_hot (0.01 dB). What is left is mostly not
  in the wiring: the couplers' bottom plates on gn and gp (about 230 fF), the
  gate-to-drain coupling inside the drawn Mn and Mp, and x's shared drain
  junctions, which the schematic counts at twice the drawn area. The wire
  resistance of the gate risers is not extracted (pex is capacitance only),
  so Mn's wide gate risers stay as they are: a few ohms in the gate count
  against the 50 ohm source in the noise figure.
- **Layout step 5: the input couplers over the pair (design review R15,
  R23).** Row B was reordered so that the couplers stand over Mn and Mp. Ccp
  brings its gp riser down from its first column beside Mp's gate, and Ccn is
  drawn mirrored (the generator's cell flipped, so its bottom plate comes out
  at the left) with its gn riser over Mn, next to Rgn's gn end. Rgn keeps its
  x end left of Mn, so no x riser crosses an input track. The two couplers'
  top plates are joined in metal4 over Rgp, so `in` drops one riser. in, gp
  and gn take the top three tracks, and the vss track between gn and in is
  gone, because coupling among the three lies across the couplers. The source
  band of every device with room for it stands 1 um above the bottom gate
  strap, as the drain band stands below the top one. The tracks went from gn
  117 um, gp 50 um and in 35 um to gn 78 um, gp 38 um and in 1 um. Mp stays
  beside Mn, because the stack current runs through x between them and pex
  does not extract the resistance of that metal. Runs of 2026-12-23 on the
  extracted core, before and after:

  | figure | run | before | after |
  |---|---|---|---|
  | gn to vss | `tools/wiring.py` after `make layout` and `signoff extract signoff/elm_core.toml elm_core` | 221.1 fF | 214.3 fF |
  | gp to vss | same | 74.6 fF | 75.0 fF |
  | in to vss | same | 41.2 fF | 40.5 fF |
  | x to gn | same | 20.1 fF | 19.9 fF |
  | x to gp | same | 7.6 fF | 7.6 fF |
  | C_in at tt | `signoff sim signoff/elm.toml model --corner tt --samples 0` (params.json, c_in) | 1.822 pF | 1.813 pF |
  | C_in at ss_hot | the same at ss_hot | 1.815 pF | 1.806 pF |
  | NF at ss_hot (nf_max_db) | `signoff sim signoff/elm.toml noise --corner ss_hot --samples 0` | 4.283 dB | 4.278 dB |
  | S11 at ff_hot (s11_max_db) | `signoff sim signoff/elm.toml ac --corner ff_hot --samples 0` | -14.085 dB | -14.146 dB |
  | core_s11 at ff_cold | `signoff sim signoff/elm_core.toml core --corner ff_cold --samples 0` | -15.721 dB | -15.732 dB |

  x's own capacitance did not grow (c_x 302.1 -> 302.9 fF at tt, model
  bench). LVS matches, and Magic and KLayout report no DRC violation
  (`signoff run signoff/elm_core.toml --only drc`). The three planted faults
  that touch the drawing were refreshed and still make their slip on a
  patched copy. With the fb strap over the couplers, core_s11 reads -3.59 dB
  at ff_cold (core bench, LVS matching and DRC clean). With Ccp on gn,
  model_nf_500 reads 5.49 dB at ss_hot (model bench). With rf1's gate on vss,
  rf_code_map reads 179 % at ss_cold, code 10 (stability bench). The whole
  sign-off was not run. Tried and not kept:
  - Mp moved after the head, under Ccp. This gave gn to vss 213.0 fF, gp to vss
    73.1 fF and C_in 1.806 pF at tt. But x's track grew from 146 to 237 um
    (c_x 315 fF at tt), NF at ss_hot read 4.287 dB, and the stack current
    would have run along 90 um more of the 1 um x track.
  - Mp left of the clamp. This gave gn to vss 214.1 fF and gp to vss 74.3 fF,
    with 0.4 fF from fb to gp, because Mp's gate riser stood beside the
    follower's fb riser. The x path also grew.
  - Other orders of the in, gp and gn tracks, with or without an empty slot
    below them. All came within 1 fF of one another.

  What could not move: Ccn's bottom plates (about 166 fF of gn to vss),
  Ccp's (about 60 fF of gp to vss), Mn's own gate (36.5 fF), Ccn's top plate
  (22.5 fF of in to vss) and the gate-to-drain coupling inside the drawn Mn
  and Mp (18.2 fF of x to gn, 6.9 fF of x to gp). Ccn is four columns wide
  (136 um) and Ccp two (68 um), while Mn's gate risers stand 41 um apart and
  Mp's 8.5 um beyond them. So one of the two couplers reaches its gate over a
  track that runs past the pair, and here that is gn's, 33 um past Mn. gp to
  vss did not fall with its shorter track, and the cause was not found. The
  gain is about what R23 foresaw for the movable part. C_in fell by 8 fF, and
  NF and S11 moved by hundredths of a dB.
- **Drawability of the netlist.** No electrical value changed. The long
  res_xhigh_po resistors (Rgn 800 um, Rhold 400 um) are drawn as equal
  straight 50 um segments in series, which LVS merges; the netlist still
  writes them whole. The estimated wire loads (Cw_*) inside elm_core,
  elm_tc and elm_buffer are deleted: ideal elements fail LVS and the
  extraction now gives those capacitances.
- **A wide head finger broke the latch-up rule.** `signoff run signoff/elm_core.toml --only
  lvs,drc` with Mh drawn as 63 fingers of w 80 um (the head at a quarter of PU's density): LVS
  matched, Magic's DRC gave 18 LU.3 violations (p-diffusion over 15 um from an n-tap), because the
  middle of an 80 um finger lies 40 um from the guard ring. Fix: Mh as four rows of 63 fingers of
  w 20 um under one another, as C_S is drawn; LVS and DRC then pass. Mp's new tap (the diode Mpr
  and its sink Mpk) stands in row A between Mp and Mh, its two-RU drop in row B where the old
  divider stood, with one more channel track (pr).

- **Layout step 6: the sink's gate filter, and the follower's deep n-well (not kept).** The
  filter's MOS cap is drawn as four rows of five w 20 fingers under the sink, its left edge
  2 um right of the sink's, so that its gate, body and source risers rise through the sink
  clear of the sink's own; its resistor stands in row B after the follower's gate resistor,
  and vbs has a track beside vbn. The cell grew from 509.8 x 235.4 to 513.7 x 243.6 um
  (area 120,013 to 125,100 um2, `signoff run signoff/elm_core.toml --only drc,lvs`); Magic and
  KLayout report no DRC violation and LVS matches. The deep n-well of the attempt that was not
  kept (Core section) was drawn with the kit's generator (sky130::deep_nwell_draw: the well,
  its n-well ring and the ring's n-tap) around Mrs, moved beside Msf, and Msf, 1.5 um beyond
  their guard rings, with an n-well strip between the two p-wells and the ring's n-tap joined
  by a via stack to Msf's drain riser (vdd) where it crosses the ring's top side. It passed DRC
  and LVS on the first drawing and left the cell's outline unchanged. On reading the GDS back,
  Magic makes p-well only under diffusion and tap, and extracts the p-well to deep n-well
  junction as an area capacitance of 0.12 fF/um2 with no sidewall (about 30 fF on fb here),
  so the rest needs an estimate beside the drawn core.
- **Layout step 7: the deep n-wells kept, redrawn with the kit's generator, and the pair at
  1.2x.** With the body tie kept (NF attempt 15, Core section), the hand-drawn n-well ring of
  step 6 was replaced by one call of the kit's generator per device (sky130::deep_nwell_draw
  on a box 3 um beyond the device cell: the well, its n-well ring and the ring's n-tap in
  local interconnect), each around its own device (Mrs, then Msf), so the two p-wells are
  apart; the ring's n-tap is tied to vdd by a li-viali patch, a via stack and a riser from
  the middle of the ring's left side, under the channel. The gaps after Mrp, Mrs, the sink
  and Msf grew to 9, 6, 6 and 6 um to clear the rings. The pair was redrawn at 1.2x (Mh 76
  fingers a row in four rows, Mp 12, Mn 76 fingers, Ccn 13 and Ccp 5 units). The cell grew to
  547.6 x 243.6 um; Magic's and KLayout's DRC report no violation, LVS matches and the
  extraction runs (`signoff run signoff/elm_core.toml --only drc,lvs,pex`, 2026-12-23). With
  the wells drawn, the extracted fb to vdd capacitance is 84.0 fF (42.7 fF without them);
  the junction's remaining part is Cw_dnw in design/lna.spice (Core section). The two layout
  planted faults were re-made for the script's shifted lines.
- **R_B's path in the drawn core was about 13 ohm (estimate), never simulated** (design
  review R41). Each of R_B's eight units reached its rba and rbb tracks through one 0.5 um
  single-cut stack up to metal4 and down again (via1, via2 and via3 up, via3 and via2 down,
  about 18 ohm a unit) and a 0.6 um metal2 channel track of 41 um (0.21 ohm/um), so each end
  came to about 6.5 ohm, with the kit's extraction values (sky130A.tech, nominal). The
  extraction is of capacitance only, so no run saw it; by R41's slope (0.11 dB of NF at ss_hot
  for every 8 ohm in series with R_B) it cost about 0.18 dB. Fix: rba and rbb left the channel.
  Each B unit's head is taken straight up by via fields over its whole metal1 (40 via1, 24
  via2 and 24 via3 cuts, one via4, counted in the GDS) to a metal5 bar 4 um wide over the
  array's heads (rba over the top heads, rbb under the bottom ones), which runs out to its pin
  at the cell's left edge. Estimate beside the bars in layout/core.tcl: 0.25 ohm each end,
  0.5 ohm both (0.8 ohm at the extraction's high corner). `signoff run
  signoff/elm_core.toml --only drc,lvs,pex`: no DRC violation, LVS matches; the cell is now
  547.6 x 241.2 um (two tracks fewer in the channel).

## Layout of the bias (layout/bias.tcl)

- **Contact spacing where the core's units share a ring side.** The 1:2 core is one
  nfet_01v8_lvt cell a unit at a pitch where neighbours' guard rings overlap. The rings'
  top contacts of neighbouring cells then stood too close (13 violations in KLayout's deck,
  26 in Magic's full rules). Magic's own DRC of the .mag showed none; only signoff's check of
  the written GDS did. Fix: the ring's metal1 and contacts only on the two dummies (the
  generator's viagt 0 on the active units); the shared ring carries the tie.
- **Metal1 minimum area on the gates' bottom pads.** The generator's bottom gate pads
  (0.071 um2) were left unconnected (24 violations in KLayout, 72 in Magic). Fix: the bottom
  pads strapped like the top ones.
- **Wide metal3 spacing at the rba bar.** M2's metal3 source plates stood 0.34 um apart
  where they join the 5 um rba bar (met3.3c, seen in Magic's DRC). Fix: the plates narrowed
  to 1.38 um.
- **CO's channel put a zero under the bias loop's crossing** (design review R40). CO is a
  PMOS capacitor on lpi whose V_SG is only about 50 mV over threshold, so at L 10 um each
  device's channel was about 15 kohm by hand (L/(12 W mu Cox V_ov), 8.9 kohm at ss_hot and
  42 kohm at ff_cold), a zero near 16 MHz, under the loop's 21-25 MHz crossing, which the
  kit's models (no non-quasi-static effect) do not show. With that resistance added by hand
  to a scratch copy, the bias loop's margin at ff_cold fell from 83.5 to 64 deg. Fix: each
  device four fingers of 20/2.5 um (the same area; 0.637 against 0.639 pF at tt), whose
  channel is about 1 kohm (0.6-2.8 kohm over the corners); with that added the margin rose.
- **The drawing's cost to the bias loop.** `signoff sim` of the bias_loop bench with the
  extracted bias against the bias's schematic (everything else as in signoff/elm.toml, the
  core extracted): pm_deg 82.30 against 86.60 at ss_cold and 85.85 against 88.87 at tt. The
  crossing is at 25.1 MHz at ss_cold. By adding the extracted capacitances to a scratch
  schematic one net at a time: na is the most sensitive (9 fF more cost 2.4 deg) and d2 (60
  fF more, 3.6 deg). The switches on d2 and vbn were moved beside the loop pair, which took
  d2 from 71 to 60 fF. Start-up with the extracted bias (startup bench, settle_us): 1.444 us
  at tt (1.448 schematic), 1.732 ss_hot (1.728), 1.551 ss_cold (1.540); power within 0.01
  mW. The cell is 142.6 x 38.6 um (5,507 um2); `signoff run signoff/elm_bias.toml` passed.

## Layout of the balun (layout/balun.tcl)

- **MIM bottom-plate spacing.** Metal3 of another net stood 0.4 um from a bypass capacitor's
  bottom plate, where the rules ask 1.2 um (1.34 um to the capm layer; capm.2b_a, capm.11).
  Fix: a 1.4 um gap round every bottom plate.
- **Same-net notches on wide metal.** A riser 0.3 um from its own plate wider than 3 um
  (met3.3d asks 0.4 um there), a landing pad 0.02 um from its own capacitor's metal4 stripe
  and a wide metal4 strap 0.3 um from the couplers' top-plate stubs (met4.2, met4.5b). Fix:
  each shape abutted, bridged or kept 0.45 um off.
- **Metal3 minimum area on unused body vias.** The MOS capacitors' rings carried 0.38 um
  via pads up to metal3 with nothing on them (met3.6). Fix: a body via stops at metal2
  unless a riser leaves it.
- **A substrate tie below the via minimum passed LVS.** The resistor array's ring tie was
  drawn 0.24 um tall, under the via's minimum, and still passed DRC and LVS, because Magic
  merges every substrate tap into one net, so an open tie is not seen. Fix: drawn 0.5 um
  tall; an open substrate tie has to be looked for in the drawing, not in LVS.
- **MOS capacitors with long fingers on a signal path** (design review R40). XCg holds the
  CG's gate at AC ground; at l 3 um its 80 fingers had about 3.7 ohm of channel (by hand,
  R_on/12 a finger from the kit model's g_ds at V_DS = 0 at each corner's gate voltage)
  against 17.6 ohm of reactance at 1 GHz. XCgr, which filters the CS gate's replica, had
  about 17.6 ohm. Fix: both in fingers of w 5, l 1 um at the same total area (XCg 240
  fingers, about 0.4 ohm at ss_hot; XCgr 60, about 2 ohm). XCf (l 3 um, 62-77 ohm, barely
  inverted at ss_cold) stays: it sits behind XRf's 54 kohm.
- **The drawing's cost, by row and corner.** `signoff sim` runs of 2026-12-24 with the
  core extracted, the balun as its schematic (signoff/elm.toml before the balun's layout
  key) against the balun extracted (a scratch configuration with its layout key): nf at
  ss_hot 3.763 to 3.744 dB; iip3 at ss_cold -10.755 to -11.259 dBm (the core's figure at fb
  -7.67 to -8.86); at ff_hot s11_max -12.02 to -12.15 dB and gain_min 27.34 to 27.20 dB;
  balun_gain at ff_hot 27.55 dB (its own configuration, the core as a schematic). Deleting
  groups of the extracted balun's capacitors from the ss_cold iip3 deck by hand: all of
  them -10.74 dBm, those on `in` only -11.17, the bottom plates on cga and gcs only -10.93.
  The couplers' bottom plates (design review R38: about 370 fF on cga and 85 fF on gcs
  extracted, where the schematic had 10 fF) cost about 0.3 dB of it, the rest is spread
  over the other wiring. IIP3 keeps 0.74 dB of margin at ss_cold. The extracted `in` has
  67.8 fF to vss; outp and outn 86.7 and 90.4 fF in all (4.2 % apart). The cell is 404.2 x
  254.1 um (102,703 um2).

## Known limits of the tools met here

- **res_xhigh_po's body is silent in ngspice .noise.** Its body is a
  voltage-dependent behavioural resistor; only its two head resistors appear
  in the contribution list. The follower's gate resistor XRgs (res_xhigh_po_0p69, l 2.1) is
  7.60 kohm at ss_hot (1 mV across it, the kit's model). A scratch copy of the noise bench's
  run at ss_hot on the schematic (`signoff sim signoff/elm.toml noise --corner ss_hot
  --schematic` on commit 22eecc6's tree) read nf_max_db 3.4338; with XRgs replaced by a
  plain, noisy 7.6 kohm it read 3.4371 (design review R39: an earlier note here sized it on
  a 20 kohm resistor). Block test estimates: the balun's CS bias resistor about 32 dB under
  the balun's own noise; the self-bias resistors of the transconductor (Mohm, behind 7-10 pF
  couplers) less. The noise figures are therefore slightly low by that much; no bench adds
  it back.
- **m= on the fixed-width resistor wrapper depends on the rest of the deck.** In plain
  ngspice 45 with the combined models (tt), a deck holding only
  `sky130_fd_pr__res_high_po_2p85 l=8.5 m=8` read 1111.4 ohm, m ignored; the same line in a
  deck that also holds `sky130_fd_pr__res_high_po w=2.85 l=8.5 m=8` read 138.9 ohm, as did
  the generic form in either deck. The project never puts m= on the wrapper: the core's
  R_B is eight instances and the balun's multiples use the generic form.
- **Magic writes the date into the GDS.** `make layout` run twice on the same
  script gives two GDS files that differ in their header (byte 20 on), so
  their hashes differ. `make datasheet` checks that `make codes` ran on the
  sources the whole run hashed, GDS included, and refused the codes run in
  another folder than the whole run (2026-12-23, the whole run in a clean
  clone by `.ci/run`). Fix used: the whole run's GDS and magic.log copied into
  build/layout before `make datasheet`, so `make codes` ran on that GDS. The
  GDS itself was not made date-free.

## Drawability (design review R7)

- **The resistor unit could not be drawn as netlisted.** RU was res_high_po
  w 2 um: the kit's generators draw 0.35, 0.69, 1.41, 2.85 and 5.73 um only.
  Fix: RU is w 2.85 um, l 8.5 um (1110 ohm at tt against 1110 before, plain
  ngspice op with the kit's combined models), in every block; the core writes
  it as res_high_po_2p85, the name Magic extracts from that generator (a trial
  cell drawn and extracted here). The follower's gate resistor (res_xhigh_po w
  1 um) became w 0.69 um, l 6.2 um. The core's MIMs over 30 x 30 um became
  arrays of equal units (30 x 30 um, and 25 x 25 um for the follower's coupler).
  `ac`, `noise`, `startup`, `bias_loop` and `headroom` at ss_cold moved by
  under 0.04 dB and 1 mV (signoff sim, schematic).
- **m= on the fixed-width wrapper did not multiply under `signoff sim`.** The
  balun's loads written as res_high_po_2p85 l=8.5 m=8 read as one unit: the
  gain at tt rose from 26.2 to 38.0 dB. The balun was then written with the
  scalable res_high_po w=2.85 l=8.5, the same device, and the drawn core has
  no resistor copies made with m= (each unit is its own instance). This was
  listed in signoff/pending as a fault of `signoff`, which it is not: the
  model files that `signoff sim` loads are the kit's combined ones, and plain
  ngspice 45 with the same files gives the same reading as `signoff sim`
  (design review R18). Runs of 2026-12-23 no longer show the loss of m= at
  all. A plain ngspice deck on the header that `signoff sim` writes for the
  corner reads 138.9 ohm at tt and 157.4 ohm at ss_hot for both
  res_high_po_2p85 l=8.5 m=8 and res_high_po w=2.85 l=8.5 m=8, at the top
  level and inside a subcircuit, and one unit reads 1111.4 ohm at tt. A copy
  of the project with the balun's loads written as res_high_po_2p85 l=8.5 m=4
  gives the same gain as the scalable form under `signoff sim ac` at tt
  (27.55 dB, extracted core). The 38.0 dB reading is therefore not
  reproduced. The balun keeps the scalable form, and the row is off
  signoff/pending, because nothing is skipped under it.

## Benches on the drawn core

- **The headroom bench hung on the extracted core** (ss_cold, ngspice ran
  over 9 minutes in its operating point before it was stopped). Cause: its
  replica's drain source and its DC-table probes named the core's inner nets
  as on the schematic (xcore.xtc.hs); the extracted core is flat and names
  that net xcore.xtc_hs, so the replica's control node was a new floating
  node, and the probes errored. `signoff sim` did not map the schematic's
  names onto the extracted ones. Fix: the bench names the inner nets as the
  extracted core does, the view every run of it takes; head_margin then read
  236.03 mV at ss_cold, as on the schematic with the schematic's names
  (signoff sim, both views).
- **The planted fault rf1_switch_gate_to_vss was not caught on the drawn
  core** (whole run: "no item of spec:rf_code_map went from pass to fail").
  Cause: its patch changed the schematic only, and every whole-amplifier
  bench now simulates the extracted core, drawn from layout/core.tcl, which
  the patch left alone. Fix: the slip is made in both (the switch's gate on
  vss in design/buffer.spice and in the drawing), and the fault builds the
  layout again; on a patched copy rf_code_map read 179 % at ss_cold, code 10
  (signoff sim, extracted).
- **The whole run on three extracted leaves ran out of memory and time.** `.ci/run` on a
  clean clone of commit 57c7e40 (2026-12-24) took 3812 s and failed: ngspice was killed by
  the kernel's out-of-memory handler in five stability runs at ss_hot and ff_cold (each
  process held 3.4-3.7 GB), so loop_pm and rf_code_map had no value there and the fault
  rf1_switch_gate_to_vss could catch nothing. The transients ran 5-8 times longer than
  before (iip3 about 1,000 s a corner, tran 450-800 s). Cause: Magic's extraction gives one
  kit instance a finger (1,347 MOS instances in the three leaves, 412 in the balun alone,
  320 of them its MOS capacitors' fingers), and ngspice expands each kit instance with its
  own copy of the model's bins: by hand, in a stability run, 291 s of subcircuit and
  parameter expansion against 8 s of analysis, and 2.7 GB. The stability deck also held
  five copies of the amplifier (three loop cases and two code-map copies) and expanded them
  twice (its second injection run after a reset). Fix: the whole amplifier simulates each
  leaf's extraction with its parallel fingers merged into one instance (tools/merge_fingers.py:
  m and mult on the instance, the junction areas and the perimeters beyond the gate edge
  kept); on the iip3 bench at tt the merged netlist read -8.1409 dBm as the per-finger one
  did, in 74 s against 479 s. The code map went into a bench of its own (rfmap, two copies,
  one sweep), and the stability bench alters its injection sources in place; at tt, code
  01, it read the same margins (73.26 deg pin open, 81.05 with 10 nH) in 34 s.
- **The drawing of the bias and the balun, row by row** (`signoff sim` at one corner,
  2026-12-24, the core extracted throughout). The balun extracted against its schematic,
  the bias a schematic: nf at ss_hot 3.763 to 3.744 dB; iip3 at ss_cold -10.755 to -11.259
  dBm; S11 at ff_hot -12.02 to -12.15 dB and gain_min 27.34 to 27.20 dB. The bias extracted
  against its schematic: startup at tt 1.448 to 1.444 us, power 24.973 to 24.974 mW;
  bias_pm at ss_cold 86.60 to 82.30 deg and at tt 88.87 to 85.85. All three extracted: nf
  at ss_hot 3.7439 dB.
- **Cw_dnw counted the replica's well** (design review R37). The 63 fF came from the
  kit's pw2dn model for both p-wells (301 um2, 77 um) less what extraction has, but Mrs's
  well sits on sref. Msf's well alone (205 um2, 67 um) gives 74.1 fF at 1.1 V reverse (the
  kit's model in plain ngspice; it has no temperature term), and extraction already has
  41.3 fF of it on fb to vdd, so Cw_dnw is 33 fF. ac at ss_hot (`signoff sim`, core
  extracted, commit 22eecc6): s11_max -16.105 to -16.069 dB, s11_1g -13.341 to -13.325 dB,
  gain_min 28.886 dB both.

## Top level (design/lna.spice)

- **The supply decap let the signal current bounce the die's supply.**
  Found while repairing S11 (S11 attempts in the core section): the
  amplifier's signal current, about 0.1 S times the pin voltage, returns
  through the 40 pF, 6 ohm decap branch and the bond wires; at ff_cold the
  die's vss moved by 0.41 of the pin voltage at 815 MHz, which raised the loop
  gain in band (9.0 to 11.4) and pulled Re Z_in down. Fix: the decap 200 pF
  (30 units of 40 x 20 um) with a 2.7 ohm damping resistor (sqrt(L/C) for the
  1.5 nH of bond wire): S11 -11.37 -> -12.84 dB at ff_hot and -11.77 ->
  -14.60 dB at ff_cold, the stretch row s11_band met at every corner (-11.24
  dB worst); NF at ss_hot rose from 4.24 to 4.32 dB (the row misses either
  way: NF attempt 9); IIP3 within 0.1 dB (schematic); loop margin 58.5 deg
  worst, startup 1.51 us worst (`ac`, `noise`, `stability` code 11,
  `startup`: signoff sim, extracted core; `iip3` with --schematic).
- **signoff labels every row "schematic" with the drawn core in the deck.**
  `signoff sim` prints "met on the schematic" and the whole run's
  spec/values.csv gives netlist = schematic for rows whose benches simulated
  the extracted core (the run's cells file says "extracted by Magic", its
  report notes only elm_bias and elm_balun as "simulated from the SPICE
  netlist"; S11 at ff_hot read -12.84 dB against -15.80 dB with `--schematic`).
  The README's table therefore takes the view from the configuration and that
  note (tools/results.py), not from values.csv.

## Model (elm/model.py, elm/modelbench.py)

- **The model's S11 read 3-4 dB above the transistors'.** First cut: the R_F
  array as R_F with its body capacitance C_p across it, in series with C_F.
  At tt (extracted core, `model` bench run by hand on signoff's header and
  cells) the model gave S11 -15.70 dB at 502 MHz against -19.78 dB from the
  whole amplifier, Z at the pin 41.3-12.3j against 46.3-9.2j ohm, while NF
  agreed within 0.08 dB over the band. The open loop's pieces matched the
  block decks within 3 % (v(x), v(fb) and the input admittance with fbk
  open); closing the loop in a block deck with rfin driven gave 21.36+7.43j
  mS from the model against 20.30+4.81j mS from the transistors at 500 MHz.
  Cause: the array's body capacitance is to the substrate, not across R_F;
  drawn across it, it carried the feedback current, (1 + A) times the input
  voltage, and acted as ~1.3 pF more at rfin. Fix: the array as R_F with a
  capacitance C_e to ground at each end (fitted to the impedance into fbk at
  100 MHz and 500 MHz, C_F shared by the codes): S11 -21.26 against -19.78 dB
  at 502 MHz and within 1.5 dB over 0.2-1 GHz, NF within 0.06 dB, gain within
  0.4 dB (same run).
- **A gate without its coupler stopped the model bench.** The parameter
  check asked each gate's divider k_n, k_p to be positive. With Mp's coupler
  wired to Mn's gate (the planted fault ccp_to_mn_gate, tests/cases/), Mp's
  gate reads x through its gate-drain capacitance and k_p measured -0.28 at
  tt: the bench exited with an error and printed no figure. A measured
  divider may be negative; the check now asks it to be finite, and the loop
  as a whole must be negative feedback (model.check_loop, Re A > 0 at
  200 MHz). With the fault the model's NF at 500 MHz reads 4.36 dB at tt and
  5.43 dB at ss_hot (transistors 3.89 and 4.92 dB; `model` bench, signoff
  sim on a patched copy, extracted), so model_nf_500 fails; the agreement
  itself widens to 0.47 and 0.51 dB there, since the model reads each noise
  density at 500 MHz with rfin at AC ground and takes the generators as
  independent.
