# The load at x

x is the transconductor's output: the drains of Mn and Mp, R_L, Mn's
self-bias resistor and clamp, and the follower's coupler Csf, behind which
sit Msf's gate and its bias resistor. Its capacitance and the pair's output
conductance set x's pole, which takes part of the gain before fb away towards
1 GHz.

The table below takes x's admittance apart by part on the extracted core.
`make xload` runs the `model` bench at each corner and then tools/x_load.py,
which moves every element of the extracted elm_core on x (and on the
follower's gate gsf) onto a node of its own group, joined to x by a 0 V
source, and drives x with 1 A with the R_F loop open and rfin at AC ground,
as the model bench's block run does. A part's capacitance is the imaginary
part of its current over v(x), divided by the angular frequency, so Miller
and bootstrap effects are included, and the parts add to x's whole
admittance. The rows under gsf are referred to gsf's own voltage: they are
the load behind Csf, which reaches x through it.

<!-- xload:begin -->
Written by `make xload` (tools/x_load.py) on 2026-12-23, commit abd9509; core extracted, bias and balun schematic.

### tt

| node | part | elements | C at x, 500 MHz (fF) | C at x, 1 GHz (fF) | G at x, 500 MHz (mS) |
|---|---|---|---|---|---|
| x | Mn, drains | 76 | 120.2 | 135.7 | 1.290 |
| gsf | Msf, gate | 45 | 80.9 | 87.3 | -0.052 |
| gsf | the gate bias resistor Rgs | 1 | 1.4 | 1.1 | 0.114 |
| x | Mp, drains | 12 | 44.2 | 26.8 | 1.964 |
| x | R_L and its return | 1 | 8.1 | 3.0 | 0.897 |
| x | the clamp Mcl | 1 | 1.8 | 1.8 | 0.000 |
| x | Mn's self-bias resistor Rgn | 1 | 1.0 | 0.9 | 0.002 |
| x | the follower's coupler Csf, and all behind it | 2 | 121.4 | 127.6 | 0.056 |
| x | extracted wiring | 25 | 193.5 | 194.2 | 0.005 |
| gsf | extracted wiring, with Csf's bottom plate | 11 | 44.4 | 44.9 | -0.004 |

Sum of x's parts: 490.2 fF at 500 MHz, 490.0 fF at 1 GHz; conductance 4.214 mS; gsf follows x by 0.952 at 500 MHz. The gsf rows are referred to gsf's own voltage and are the load behind Csf.

x's pole from these parts: 1.37 GHz (conductance over capacitance at 500 MHz).

x's extracted wiring by the net it reaches (fF, as drawn; gsf follows x, so its part counts for little at x): vss 113.3, gsf 111.2, hs 34.3, gn 22.3, gp 8.8, vdd 4.5, rba 1.4, xl 1.1.

### ss_hot

| node | part | elements | C at x, 500 MHz (fF) | C at x, 1 GHz (fF) | G at x, 500 MHz (mS) |
|---|---|---|---|---|---|
| x | Mn, drains | 76 | 149.8 | 167.1 | 1.113 |
| gsf | Msf, gate | 45 | 81.2 | 90.5 | -0.063 |
| gsf | the gate bias resistor Rgs | 1 | 1.5 | 1.2 | 0.100 |
| x | Mp, drains | 12 | 50.8 | 37.0 | 1.894 |
| x | R_L and its return | 1 | 6.5 | 3.2 | 0.769 |
| x | the clamp Mcl | 1 | 1.9 | 1.9 | 0.000 |
| x | Mn's self-bias resistor Rgn | 1 | 1.1 | 1.0 | 0.002 |
| x | the follower's coupler Csf, and all behind it | 2 | 122.6 | 131.9 | 0.031 |
| x | extracted wiring | 25 | 193.1 | 193.9 | 0.004 |
| gsf | extracted wiring, with Csf's bottom plate | 11 | 44.7 | 45.4 | -0.005 |

Sum of x's parts: 525.8 fF at 500 MHz, 536.0 fF at 1 GHz; conductance 3.814 mS; gsf follows x by 0.957 at 500 MHz. The gsf rows are referred to gsf's own voltage and are the load behind Csf.

x's pole from these parts: 1.15 GHz (conductance over capacitance at 500 MHz).

x's extracted wiring by the net it reaches (fF, as drawn; gsf follows x, so its part counts for little at x): vss 113.3, gsf 111.2, hs 34.3, gn 22.3, gp 8.8, vdd 4.5, rba 1.4, xl 1.1.
<!-- xload:end -->
