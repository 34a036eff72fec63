# Review table

The project's own record of the faults found in the plan, each with the test
or run that covers it and its latest result. DR1-DR11 are the first review
round (by reading, before any circuit); SR1 is a case from a second review of
the plan; R2-R13 are findings of the review of the first circuit and of the revised
plan, listed here as each is taken up. "Latest result" names the run; every figure here is a schematic
simulation unless it says otherwise.

| id | finding | covered by | latest result |
|---|---|---|---|
| DR1 | The transconductor stack did not fit 1.7 V | `headroom` bench, row head_margin at ss_cold; the DC table at all five corners in the README | met: 233 mV at ss_cold (whole run, schematic); DC table at five corners in the README |
| DR2 | The balun was DC-coupled to fb | both balun inputs AC-coupled in design/balun.spice; the `ac` bench prints the balun's DC currents (balun_cg_ma, balun_cs_ma); gain rows and the gain spread goal at every corner | met: balun CG 0.80 mA, CS 1.01 mA at tt; gain 24.6 dB worst (ss_cold); gain_500 spread 2.65 dB (whole run, schematic) |
| DR3 | The balun budget could not close | balun re-budgeted on the bias unit (10 NU at 1 mA, gm about 10.6 mS, R_Lb = 8 RU); rows nf and iip3 | missed: nf 4.64 dB at ss_hot and 4.12 dB at ff_hot; iip3 -15.9 to -19.4 dBm (whole run, schematic; signoff/pending) |
| DR4 | fb had no room to swing | fb at about 0.7 V, R_F array behind a series MIM and held at 0 V; row iip3 at every corner with its IM3 slope check (elm/iip3.py) | missed: iip3 -15.9 to -19.4 dBm, slope miss at ss_cold (whole run, schematic; signoff/pending) |
| DR5 | A is not a ratio of like parts if g_o loads x | the g_o share of the x load stated as measured beside R_L in design/transconductor.spice (not the plan's third: see R6); goal gain_500_spread_db; the model's g_o share per corner is not built yet (signoff/pending: model) | spread 2.62 dB against 3 (gain_500 from the `ac` bench at the five corners, signoff sim, schematic, after the NF repair); share 56-74 %, not a third (R6) |
| DR6 | The noise source was not at 290 K | noiseless port (benches/lib/port.spice) and F = 1 + inoise^2/(4k 290 K 50 ohm) (elm/noise.py); tests/test_noise.py and tests/test_port_noise.py: a matched 50 ohm load through the bench's own port reads 10 log10(1 + T/290) at -40, 27 and 85 C in ngspice | pytest: passes |
| DR7 | The start-up bench passed a dead bias | static en-gated start-up in design/bias.spice; `startup` bench reads 1000 for a settled current under half its design value or a 2 % mismatch between ramp and enable (elm/settle.py, tests/test_settle.py, tests/test_post.py); the stand-in mixer on its own supply; `tran` measures after re-enable. [[fault]] bias_startup_device_missing (tests/cases/bias_startup_device_missing.patch: the start-up device left out) must fail the startup row | met: startup 3.34 us worst (ss_cold), function 24.7 dB worst (ss_hot); the fault was caught (startup read 1000 at tt); pytest passes (whole run, schematic) |
| DR8 | The R_F code map could not be built | codes 00 highest (base branch), 01 default, 10 low, 11 lowest in design/buffer.spice; row loop_pm at rfsel 0-3 | met: 60.5 deg worst (ss_cold, code 11), 65.6 deg or more at the other corners (`stability` bench at rfsel 0-3 and five corners, signoff sim, schematic) |
| DR9 | The loop can oscillate with a shorted or inductive source | `stability` bench: least margin over pin open, shorted and 10 nH shunt; the margin is 0 where the loop passes beyond -1 (elm/stability.py, tests/test_stability.py) | the pin-shorted loop never reaches unity at any corner; the 10 nH shunt keeps 69.4 deg or more; least over all conditions 60.5 deg at ss_cold (`stability` bench, four codes, five corners, signoff sim, schematic) |
| DR10 | A capacitor across R_F was counted at its face value | no capacitor across R_F other than the array's own parasitics; rows s11, s11_1g and nf at every corner | s11 -10.65 dB worst (ff_cold), s11_1g -12.0 dB worst (ff_hot), nf 3.95 dB worst (ss_hot), all met (`ac` and `noise` benches at five corners, signoff sim, schematic) |
| DR11 | The loop has a low-frequency crossing too | `stability` bench sweeps from 10 kHz and takes the least margin over every unity crossing | the pin-open low crossing sets the worst margin, 60.5 deg at ss_cold, code 11 (`stability` bench, signoff sim, schematic) |
| SR1 | A missing or wrong R_F setting (e.g. rf1's switch gate wired to vss) passes every row: codes 10 and 11 repeat 00 and 01 | each code's R_F and its ratio to code 01 are stated beside the array (design/buffer.spice, elm/post.py RF_RATIO); the `stability` bench measures the impedance into the open fbk node at its code and at code 01, and the project's own row rf_code_map (signoff/elm.toml) holds it within 10 % of the stated ratio at every corner and code; tests/test_post.py checks the arithmetic; [[fault]] rf1_switch_gate_to_vss (tests/cases/rf1_switch_gate_to_vss.patch: rf1's switch gate wired to vss) must fail rf_code_map | met: 4.4 % worst (ff_cold code 11); the fault was caught (179.6 % at ss_cold code 10) (whole run, schematic) |
| R2 | NF missed at the hot corners: the transconductor's drain noise | Mn and its head widened 1.8x (63 units, same density), Mp's gate tap lowered for the head's room, R_L one RU (was two in parallel; loop gain ~20 % higher), the balun's CS returned on chip (design/transconductor.spice, design/balun.spice; docs/failures.md NF attempts 1-8, S11 attempts 1-2); the `noise` bench prints the parts of F - 1 at 500 MHz by block and by core device (elm/noise.py, tests/test_noise_shares.py) | missed at ss_hot on the extracted core: nf 3.37 tt, 2.97 ss_cold, 4.26 ss_hot, 2.49 ff_cold, 3.77 ff_hot dB (signoff sim, extracted; was 4.47 dB at ss_hot); F - 1 at 1 GHz at ss_hot 1.67: core MOS 1.19, balun 0.28, core resistors 0.10, bias 0.07; the 3.9 dB target is not reached (each further lever costs S11 at ff_hot, docs/failures.md) |
| R3 | The low loop crossing kept 43.7 deg at ss_cold, code 11 | dominant follower corner raised (Rgs ~6.8 kohm, ~9 MHz, design/buffer.spice); `stability` bench at rfsel 0-3 and five corners | met: 56.3 deg worst after the NF repair alone, 60.5 deg worst (ss_cold, code 11) with the raised corner (signoff sim, schematic) |
| R6 | DR5's stated fix was not held | the g_o share measured at every corner by a block test deck (named beside R_L in design/transconductor.spice) and stated there | 64 % tt, 56 % ss_cold, 63 % ss_hot, 60 % ff_cold, 74 % ff_hot with R_L of two RU (schematic); with R_L of one RU (for S11 and NF on the extracted core) about 72-85 %, computed from those figures, not measured again; still above a third; gain_500 spread 2.59 dB (`ac` bench at five corners, signoff sim, extracted) |
| R8 | The layout can put a capacitor across R_F | fb routed away from `in` and the coupler top plates (layout/core.tcl); rows core_s11 and s11_1g on the extracted core; [[fault]] layout_fb_over_input_coupler (tests/cases/layout_fb_over_input_coupler.patch: fb as a metal5 strap over the input couplers) must fail core_s11 | met: core_s11 -11.16 dB worst (ff_hot), s11_1g -10.14 dB worst (ff_hot) (extracted, signoff sim and `signoff run signoff/elm_core.toml`); the fault was caught (core_s11 -2.55 dB at ff_cold) |
| R10 | Doubling gm breaks the input capacitance and S11 at 1 GHz | Mn only widened, Mp kept; capacitance per mS tallied beside the couplers in design/transconductor.spice; rows s11 and s11_1g at five corners, core_s11 on the drawn core | met on the extracted core: s11 -13.54 tt, -16.72 ss_cold, -12.75 ss_hot, -11.77 ff_cold, -11.16 ff_hot dB; s11_1g -10.14 dB worst (ff_hot) (`ac` bench, signoff sim, extracted); core_s11 the same (`signoff run signoff/elm_core.toml`, PASS) |
| R12 | Start-up settling set by a coupler time constant | Mp kept at its size; the dominant follower corner raised rather than the others lowered; the gn clamp made low-threshold (design/transconductor.spice); `startup` at every corner | 3.11 us ss_cold (after enable; 1.33 us after the ramp), 1.90 us ff_cold, 2.71 us ss_hot, 2.23 us tt, 1.73 us ff_hot (signoff sim, schematic); the 3 us target is missed at ss_cold by the bias's own settling after enable |
| R13 | More stack current raises the g_o share and the gain spread | R_L scaled with the current (two RU in parallel), then set to one RU for S11 and NF on the extracted core (docs/failures.md, S11 attempt 2) | g_o share 56-74 % with two RU (schematic), about 72-85 % with one RU (computed); gain_500 spread 2.59 dB (signoff sim, extracted) |
