* ELM Broadband bench: core - the drawn core's match, R_F code 01
*
* The extracted elm_core (signoff/elm_core.toml) driven from the 50 ohm port through
* the bench package (benches/lib/: port with bond wire and pad, supply bond wires,
* stand-in mixer), biased by elm_bias and loaded by elm_balun, both as schematics
* (design/lna.spice holds the three leaves, the supply decap and the wire loads
* between blocks). Figure (python3 -m elm.post ac, from ac.dat, the same measure as
* the ac bench): s11_max_db, S11 = 2 v(pin)/v(src) - 1, highest over 0.2-0.8 GHz.
.include ../design/lna.spice
.include lib/amp.spice
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
* R_F code 01: rf0 high, rf1 low
Vrf0 rf0 0 {vdd}
Vrf1 rf1 0 0
Vsrc src 0 dc 0 ac 1
xa src pin vraw en rf0 rf1 outp outn bench_amp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 10meg 3g
wrdata ac.dat v(src) v(pin) v(outp) v(outn)
.endc
.end
