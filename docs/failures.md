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
- **Drawability of the netlist.** No electrical value changed. The long
  res_xhigh_po resistors (Rgn 800 um, Rhold 400 um) are drawn as equal
  straight 50 um segments in series, which LVS merges; the netlist still
  writes them whole. The estimated wire loads (Cw_*) inside elm_core,
  elm_tc and elm_buffer are deleted: ideal elements fail LVS and the
  extraction now gives those capacitances.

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
