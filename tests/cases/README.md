# Test inputs written by the project

Small ngspice `wrdata` files (wr_singlescale, wr_vecnames) for the
measurement code's tests: one well-formed file and three broken ones
(an unparsed number, a short row, a value that is not finite), each of
which must fail. Written by hand for these tests.

Noise listings (`wrdata FILE all` of the noise1 plot, the layout the
`noise` bench writes to noise_dev.dat), made for tests/test_noise_shares.py
with F - 1 = 1.5 at 500 MHz and stated shares (see that file):
noise_dev_ok.dat (schematic names), noise_dev_extracted.dat (the core's
devices renumbered, its instance path kept), noise_dev_source_missing.dat
(one source left out, so the rest add to 90 % of the output power) and
noise_dev_garbled.dat (an unparsed number); the last two must fail.
noise_dev_generator_nan.dat has one switch generator written as -nan (as
ngspice 45 writes a switch's channel noise at V_DS = 0): it must pass with a
note; noise_dev_total_nan.dat has that device's total as -nan: it must fail.

Planted faults (patches for `patch -p1` on a copy of the project, each
opening with the words "Deliberate test bug"): the start-up device left
out and rf1's switch gate wired to vss (signoff/elm.toml), and
layout_fb_over_input_coupler.patch (signoff/elm_core.toml): layout/core.tcl
draws fb as a wide metal5 strap over the input couplers' top plates, which
LVS and DRC pass and the row core_s11 must fail (design review R8).
