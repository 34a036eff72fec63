* ELM Broadband bench: iip3 - two tones at 500 and 510 MHz from the 50 ohm port,
* two levels 6 dB apart (-40 and -34 dBm available per tone, in the
* small-signal region where a third-order product grows 3 dB/dB), transient
*
* Each run: 300 ns, the last 200 ns (5 MHz bins) go to the FFT of the
* differential output (python3 -m elm.post iip3): iip3_dbm from the worse IM3
* side at the lower level; an IM3 slope outside 3 +- 0.3 dB/dB between the two
* levels is a miss and prints no figure. The source EMF v(src) is written too,
* so the input level is measured, not assumed.
* The core's output fb (a net on elm_lna_open's level, probed by name: no device
* inside elm_core is probed, so the bench runs on the extracted core too) is
* written beside the outputs; elm.post prints the split, every figure referred to
* the pin: iip3_core_dbm (fb), iip3_outp_dbm and iip3_outn_dbm (each balun output),
* and each balun side's own figure, iip3_cg_dbm and iip3_cs_dbm (from its output
* and fb, 1/IIP3 adding in mW; a miss where that is undefined).
.include ../design/lna.spice
.include lib/amp.spice
.param rfsel=1
* peak EMF for P available per tone: sqrt(8 * 50 ohm * 1 mW * 10^(P/10))
.param pdbm=-40
.param emf={sqrt(8*50*1e-3*pwr(10,pdbm/10))}
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vt1 src mid dc 0 sin(0 {emf} 500meg)
Vt2 mid 0 dc 0 sin(0 {emf} 510meg)
xa src pin vraw en rf0 rf1 outp outn bench_amp
.options reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
tran 10p 300n 0 10p
wrdata iip3_1.dat v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
alterparam pdbm=-34
reset
save v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
tran 10p 300n 0 10p
wrdata iip3_2.dat v(src) v(outp) v(outn) v(xa.xdut.xopen.fb)
.endc
.end
