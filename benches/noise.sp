* ELM Broadband bench: noise - whole amplifier, .noise at the differential output,
* R_F code {rfsel}
*
* The port resistor is noiseless (benches/lib/port.spice); inoise is referred to
* the source EMF, so F = 1 + inoise^2/(4 k 290 K 50 ohm) holds the source at
* 290 K at every corner (design review DR6). Figures (python3 -m elm.post noise,
* from noise.dat): nf_max_db over 0.2-1 GHz, nf_500_db.
* The points-per-summary argument (the trailing 1) makes ngspice list every
* noise source's output spectrum in the noise1 plot; noise_dev.dat holds that
* listing, from which the post code prints the parts of F - 1 at 500 MHz:
* f1_500 (all), by block f1_blk_core, _balun, _bias, _top (elm_lna_open's own
* decap and damping resistor), _bench (mixer stand-in, supply wires), and on a
* schematic core by device f1_mn, f1_mp, f1_rf (R_F array: resistors and
* switches), f1_balun, f1_rest. An extracted core renames its devices: then a
* line without '=' says so and the block parts stand alone.
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vsrc src 0 dc 0 ac 1
xa src pin vraw en rf0 rf1 outp outn bench_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsrc dec 50 100meg 2g 1
setplot noise1
wrdata noise.dat inoise_spectrum
wrdata noise_dev.dat all
.endc
.end
