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
  = 1 RU. The output conductance is still 66-77 % of the x load against the
  plan's third (see the README's open items).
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

## Known limits of the tools met here

- **res_xhigh_po's body is silent in ngspice .noise.** Its body is a
  voltage-dependent behavioural resistor; only its two head resistors appear
  in the contribution list. Block test estimates: the follower's 20 kohm gate
  resistor adds about 0.06 % of the output noise, the balun's CS bias resistor
  about 32 dB under the balun's own noise; the self-bias resistors of the
  transconductor (Mohm, behind 7-10 pF couplers) less. The noise figures are
  therefore slightly low by that much; no bench adds it back.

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
  gain at tt rose from 26.2 to 38.0 dB. In plain ngspice 45 with the kit's
  combined models the same line multiplies (a trial deck). Fix: where copies
  are made with m= (the balun, not drawn), RU is written as the scalable
  res_high_po w=2.85 l=8.5, the same device; the drawn core has no resistor
  copies made with m=, each unit is its own instance.
