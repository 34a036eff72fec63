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
### tt

| node | part | elements | C at x, 500 MHz (fF) | C at x, 1 GHz (fF) | G at x, 500 MHz (mS) |
|---|---|---|---|---|---|
| x | Mn, drains | 63 | 89.3 | 120.9 | 1.028 |
| x | R_L and its return | 1 | 7.9 | 3.1 | 0.896 |
| gsf | Msf, gate | 45 | 115.9 | 120.6 | -0.035 |
| x | Mp, drains | 10 | 29.5 | 23.9 | 1.626 |
| x | the clamp Mcl | 1 | 1.8 | 1.8 | 0.000 |
| x | Mn's self-bias resistor Rgn | 1 | 1.0 | 0.9 | 0.002 |
| gsf | the gate bias resistor Rgs | 1 | 1.6 | 1.9 | 0.107 |
| x | the follower's coupler Csf, and all behind it | 2 | 159.5 | 164.5 | 0.067 |
| x | extracted wiring | 24 | 170.0 | 170.5 | 0.005 |
| gsf | extracted wiring, with Csf's bottom plate | 12 | 49.0 | 49.3 | -0.002 |

Sum of x's parts: 458.9 fF at 500 MHz, 485.7 fF at 1 GHz; conductance 3.625 mS; gsf follows x by 0.937 at 500 MHz. The gsf rows are referred to gsf's own voltage and are the load behind Csf.

x's pole from these parts: 1.26 GHz (conductance over capacitance at 500 MHz).

x's extracted wiring by the net it reaches (fF, as drawn; gsf follows x, so its part counts for little at x): gsf 111.2, vss 97.0, hs 29.1, gn 19.9, gp 7.6, vdd 4.3, rba 1.4, xl 1.1.

### ss_hot

| node | part | elements | C at x, 500 MHz (fF) | C at x, 1 GHz (fF) | G at x, 500 MHz (mS) |
|---|---|---|---|---|---|
| x | Mn, drains | 63 | 115.4 | 145.7 | 0.890 |
| x | R_L and its return | 1 | 6.3 | 3.3 | 0.769 |
| gsf | Msf, gate | 45 | 116.5 | 121.7 | -0.038 |
| x | Mp, drains | 10 | 35.7 | 32.0 | 1.569 |
| x | the clamp Mcl | 1 | 1.9 | 1.9 | 0.000 |
| x | Mn's self-bias resistor Rgn | 1 | 1.1 | 1.0 | 0.002 |
| gsf | the gate bias resistor Rgs | 1 | 1.9 | 1.8 | 0.095 |
| x | the follower's coupler Csf, and all behind it | 2 | 161.5 | 166.7 | 0.053 |
| x | extracted wiring | 24 | 169.4 | 169.9 | 0.005 |
| gsf | extracted wiring, with Csf's bottom plate | 12 | 49.5 | 49.8 | -0.002 |

Sum of x's parts: 491.4 fF at 500 MHz, 520.6 fF at 1 GHz; conductance 3.288 mS; gsf follows x by 0.943 at 500 MHz. The gsf rows are referred to gsf's own voltage and are the load behind Csf.

x's pole from these parts: 1.07 GHz (conductance over capacitance at 500 MHz).

x's extracted wiring by the net it reaches (fF, as drawn; gsf follows x, so its part counts for little at x): gsf 111.2, vss 97.0, hs 29.1, gn 19.9, gp 7.6, vdd 4.3, rba 1.4, xl 1.1.
<!-- xload:end -->
