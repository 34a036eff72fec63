# The core's third-order product by mechanism

The core's intercept at fb misses its budget at the slow corners (design
review R14). This note splits the core's third-order product at fb into its
mechanisms at ss_cold and ss_hot, each referred to the pin, and shows how the
figure moves with the pair's current and density. It is a diagnosis: nothing
in design/ was changed.

Every figure comes from the extracted core (Magic, `make layout`), with
elm_bias and elm_balun as schematics, in scratch copies of the deck that
`signoff sim signoff/elm.toml iip3 --corner C --samples 0` wrote on
2026-12-23. The circuit is that of commit 96dcdc3, before the
tracking tap for Mp's gate and the follower at 45 units that this split led
to (doc/failures.md). `make im3split` (tools/im3_split.py) writes and runs the copies
again and prints the tables below.

## How the split is made

Each scratch run is the `iip3` bench's deck at the corner with one change.
What the copies share with the bench and where they differ:

- The tones are 500 and 510 MHz at -40 dBm available a tone, the bench's
  lower level. Only that level is run (300 ns, FFT of the last 200 ns, as in
  the bench). The bench's own two-level run shows the product growing 3.29 and
  3.26 dB/dB at fb at ss_cold (490 and 520 MHz) and 3.05 and 3.04 dB/dB at
  ss_hot between -40 and -34 dBm, so -40 dBm lies on the third-order slope
  within the bench's 3 +- 0.3.
- Only v(src), fb and x are saved, and a `.nodeset` starts the operating point
  from the bench's own. The unchanged copy ("base") reads -11.45 dBm at
  ss_cold and -11.95 dBm at ss_hot, against -11.42 and -11.93 dBm in the
  bench's run (the time steps differ slightly).
- The products are compared as phasors. The IM3 phasor at fb on each side is
  divided by that run's gain from the source to fb at the nearer tone, which
  refers it to the pin. A mechanism's contribution is the change of that
  phasor when the mechanism is removed. "Alone" is the intercept that
  contribution alone would give (pin-referred, dBm), and "share" is its
  in-phase part as a fraction of the unchanged core's phasor. Because 1/IIP3
  in mW is proportional to the IM3 amplitude, the share is the part of the
  core's 1/IIP3 that the mechanism carries. A negative share means the
  mechanism cancels part of the others.
- The worse side at both corners is the upper product (520 MHz), and the
  tables are for it. At ss_cold the lower side reads -10.95 dBm.

A transistor's nonlinearity is removed without changing its operating point,
its linear conductances or its capacitances. Its drain current is fitted as a
polynomial of its terminal voltages (a DC sweep of one finger at the corner's
models and temperature, around the operating point from the bench's run,
multiplied by the finger count of the extracted core). A behavioural current
source across the channel then cancels the chosen second- and third-order
terms. The device's capacitances stay nonlinear and are not part of any
mechanism below. The groups and their fit ranges are:

| group | fingers in the extraction | voltages of the fit (half-range) |
|---|---|---|
| Mn | 63 | V_GS (30 mV), V_DS (150 mV) |
| Mp | 10 | V_SG (30 mV), V_SD (150 mV) |
| Msf | 30 | V_GS (30 mV), V_DS (100 mV), V_BS (100 mV) |
| Msk (follower sink) | 30 | V_GS on vbn (20 mV), V_DS (100 mV) |
| S0 (R_F switch, code 01) | 2 | V_GS (50 mV), V_DS (20 mV), V_BS (50 mV) |

At -40 dBm x swings 47-49 mV a tone and fb 32-34 mV a tone, inside these
ranges. The fits match the sweeps within 2.4 uA (Mp at ss_hot) or better.

The other changes are linear, ideal parts in the scratch decks only:

- fb's load: the balun's input is driven from an ideal copy of fb (a unity
  VCVS referred to the die's vss), and fb is loaded instead by the balun's
  input admittance at 505 MHz as a linear R and C (185.7 ohm and 0.500 pF at
  ss_cold, 193.9 ohm and 0.497 pF at ss_hot, from an AC run of the same
  deck). The balun still draws its signal current from the supply.
- Supply and ground wires: the bench's bond wires set to 1 pH (vdd) and
  0.5 pH (vss), their resistances to 1 mohm.
- RF on the bias lines: vbn held to the die's vss and vbp to its vdd by ideal
  sources at their operating-point voltages.

## The table by mechanism

Pin-referred, upper product, -40 dBm a tone, extracted core, 2026-12-23.
Each row names its scratch run (folder build/im3/CORNER/RUN). The core as
drawn reads -11.45 dBm at ss_cold and -11.95 dBm at ss_hot.

| mechanism | run: what is removed | ss_cold alone (dBm) | ss_cold share | ss_hot alone (dBm) | ss_hot share |
|---|---|---|---|---|---|
| 1. pair's gm curvature | pair_gm: the pure V_GS terms of Mn and Mp | -0.8 | +0.09 | +0.2 | -0.02 |
| 2. pair's output conductance over x's swing | pair_go: every V_DS term of Mn and Mp (alone and crossed with V_GS) | -6.1 | +0.23 | -11.3 | +0.83 |
| 2a. of which V_DS alone | pair_vds: the pure V_DS terms | -5.1 | +0.15 | -10.2 | +0.64 |
| 2b. of which Mp's | mp_go: Mp's V_DS terms | -5.1 | +0.22 | -10.5 | +0.71 |
| 3. follower | follower: every term of Msf and Msk | -10.1 | +0.72 | -6.1 | +0.21 |
| 3a. of which Msf | msf: every term of Msf | -10.1 | +0.73 | -6.1 | +0.21 |
| 3b. of which the sink | msk: every term of Msk | +7.2 | -0.01 | +15.7 | +0.00 |
| 3c. Msf's V_GS curvature | msf_gm: Msf's pure V_GS terms | -9.8 | +0.69 | -6.3 | +0.21 |
| 3d. Msf's body effect | msf_bs: Msf's V_BS terms | -8.7 | -0.53 | -4.7 | -0.17 |
| 4. R_F switch S0 | switch: every term of S0 | +24.7 | -0.00 | +22.6 | -0.00 |
| 5. fb's load | fb_load: the balun's input as linear R and C | -2.3 | +0.08 | +2.0 | +0.02 |
| 6. supply and ground wires | supply: bond wires of 1 pH | +0.6 | +0.06 | +0.2 | +0.06 |
| 7. RF on vbn and vbp | bias_rf: both lines held | -6.7 | +0.34 | -3.9 | +0.15 |
| sum of 1-7 | | -13.25 | 1.51 | -12.98 | 1.27 |
| 1-7 at once | all: every change above together | -11.71 | 1.06 | -12.33 | 1.09 |

Rows 2a and 2b are parts of row 2, and rows 3a-3d parts of row 3, not
further terms (3c and 3d are parts of 3a, and partly cancel). Mn's own
second- and third-order terms together (run mn_all) carry +0.12 at ss_cold
and +0.19 at ss_hot. The last row gives what the seven changes remove when
made together, as an intercept and a share like the others.

With every change at once the core's intercept at fb rises to -0.90 dBm at
ss_cold and -1.82 dBm at ss_hot (run all): what the seven mechanisms leave
(the capacitances, the head Mh, the clamp Mcl, the fits' fourth-order rest)
is about a tenth of the core's product. The seven separate contributions add
to more than the whole (1.51 at ss_cold, 1.27 at ss_hot, against 1.06 and
1.09 removed together) because some of the product is a second-order product
mixed again by a second nonlinearity, and removing either part removes it.
This is strongest at ss_cold, where the RF on vbn and vbp (row 7) and the
follower (row 3) overlap.

## The pair's current and density

Two scratch runs a corner, each against the unchanged core (base), with the
same tone and run length as the table. The operating points are from an .op
of the changed deck, and gm and I_D from the same fits.

- current_125: 16 more Mh fingers (79 against 63), and every Mn finger
  narrowed until gm_n equals the drawn core's (secant search on .op runs).
  Mp keeps its size, so gm_p rises with the current.
- density_133: Mn and Mp at 0.75 of their width, with the same head.

| run | corner | stack current (mA) | gm_n (mS) | gm_p (mS) | gm_n/I_D (1/V) | V_GS of Mn (V) | core at fb (dBm) | change (dB) |
|---|---|---|---|---|---|---|---|---|
| base | ss_cold | 2.46 | 40.6 | 14.1 | 16.5 | 0.687 | -11.45 | |
| current_125 (Mn x0.75) | ss_cold | 2.96 | 40.6 | 15.4 | 13.7 | 0.721 | -11.71 | -0.26 |
| density_133 | ss_cold | 2.34 | 35.1 | 11.9 | 15.0 | 0.705 | -11.45 | 0.00 |
| base | ss_hot | 4.19 | 43.6 | 14.0 | 10.4 | 0.681 | -11.95 | |
| current_125 (Mn x0.824) | ss_hot | 4.97 | 43.6 | 15.2 | 8.8 | 0.722 | -12.33 | -0.38 |
| density_133 | ss_hot | 3.90 | 36.7 | 11.7 | 9.4 | 0.708 | -11.81 | +0.14 |

The head adds 25 % of fingers but the stack current rises only 18-20 %,
because the narrower Mn lifts x (and hs with it) and the head's V_SD falls.
Narrowing the pair at the same head lowers the current too (5 % at ss_cold,
7 % at ss_hot) for the same reason.

A third probe, not a pair change, tests the mechanism found at ss_hot.
mp_vsd50 raises Mp's gate by 50 mV (an ideal source in series with Rgp), so
hs rises by 34-38 mV and x falls by 3 mV. Mp's V_SD then goes from 0.665 to
0.703 V at ss_hot (0.657 to 0.698 V at ss_cold), and the head's V_SD falls by
the same 34-38 mV (0.348 to 0.314 V at ss_hot, from the runs' operating
points). The core at fb reads -11.24 dBm at ss_hot (+0.71 dB) and -11.28 dBm
at ss_cold (+0.17 dB).

## What it means for the lever

The largest mechanism is not the same at the two corners. At ss_hot it is
the pair's output conductance over x's swing, and almost all of it is Mp's
(0.71 of the product, -10.5 dBm alone). Mp's fitted current bends with V_SD
ten times as much at ss_hot as at ss_cold (second derivative -3.5 against
-0.34 mA/V^2), and x swings about 47 mV a tone at -40 dBm. At ss_cold the
largest is the follower, almost all of it Msf's own V_GS curvature (0.69,
-9.8 dBm alone), which Msf's body effect partly cancels (-0.53). Msf runs at
1.75 mA at ss_cold against 2.46 mA at ss_hot, and because fb follows x with a
gain of only 0.68, its V_GS carries about a third of x's swing. The RF on vbn
and vbp adds 0.34 at ss_cold, largely overlapping the follower's term. The
pair's own gm curvature, which "more overdrive at the same gm" acts on,
carries under a tenth of the product at either corner (+0.09 and -0.02), and
the R_F switch, fb's load and the supply wires carry little. The sensitivity
runs agree. 1.2 times the stack current at the same gm_n lowers the core's
figure by 0.26 dB at ss_cold and 0.38 dB at ss_hot (likely because Mp, at its
size, carries the added current nearer its saturation edge, which was not run
separately), and a denser pair moves it by 0.00 and +0.14 dB. More overdrive
at the same gm is therefore not the lever, and spending the 4.4 mW left at tt
on the stack current does not raise the core's intercept in these runs. The
levers the table points to are Mp's V_SD at ss_hot (+0.71 dB for 38 mV in
mp_vsd50, paid from the head's margin that R16 and R19 already contest, or a
longer Mp, which NF attempt 6 showed costs NF and S11) and the follower's own
linearity at ss_cold (more gm in Msf, so that its V_GS swings less). Neither
alone reaches the -9.3 dBm that R22 asks of the core. Removing Mp's output
conductance terms entirely gives -6.9 dBm at ss_hot (mp_go) but leaves
ss_cold at -10.6 dBm, and removing the follower's nonlinearity gives -6.2 dBm
at ss_cold but leaves ss_hot at -11.0 dBm. Both must be mended, so the joint
study (R22) should take Mp's V_SD and the follower's current as parameters
rather than the pair's overdrive.
