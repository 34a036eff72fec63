# Crossings

The specification's ranges (1.7-1.9 V, -40 to 85 C, every process) allow
corners that the five locked ones do not hold. `make crossings` runs each
block's short benches (ac, noise, startup, bias_loop, headroom, and stability
at the four R_F codes; not the long iip3 transient) once at those of
`signoff/crossings.toml`: fast and hot
at 1.7 V (ff_hot_1v7), and the passives against the transistors: slow
transistors with low resistors and capacitors (ss_cold_rclow, ss_hot_rclow,
1.7 V) and fast ones with high (ff_cold_rchigh, ff_hot_rchigh, 1.9 V). Slow
and cold at 1.7 V is the locked ss_cold, run by CI. It is not part of CI; the
rows printed are the locked rows, judged by `signoff sim` at each crossing.

## What the run showed

(written after the run below)

## The run

<!-- crossings:begin -->
<!-- crossings:end -->
