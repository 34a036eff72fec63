# Test inputs written by the project

Small ngspice `wrdata` files (wr_singlescale, wr_vecnames) for the
measurement code's tests: one well-formed file and three broken ones
(an unparsed number, a short row, a value that is not finite), each of
which must fail. Written by hand for these tests.

Planted faults (patches for `patch -p1` on a copy of the project, each
opening with the words "Deliberate test bug"): the start-up device left
out and rf1's switch gate wired to vss (signoff/elm.toml), and
layout_fb_over_input_coupler.patch (signoff/elm_core.toml): layout/core.tcl
draws fb as a wide metal5 strap over the input couplers' top plates, which
LVS and DRC pass and the row core_s11 must fail (design review R8).
