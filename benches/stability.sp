* stability: R_F loop margin with the pin open, shorted and shunted by 10 nH
.include ../design/lna.spice
.include lib/open.spice
.param rfsel=1
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
* pin open
xo a_open b_open pin_open vraw en rf0 rf1 bench_open
Vt_open b_open a_open dc 0 ac 1
It_open 0 b_open dc 0 ac 0
Ro_open pin_open 0 1e12
* pin shorted
xs a_short b_short 0 vraw en rf0 rf1 bench_open
Vt_short b_short a_short dc 0 ac 1
It_short 0 b_short dc 0 ac 0
* pin shunted by 10 nH
xl a_l10n b_l10n pin_l10n vraw en rf0 rf1 bench_open
Vt_l10n b_l10n a_l10n dc 0 ac 1
It_l10n 0 b_l10n dc 0 ac 0
Lsh pin_l10n 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 10g
wrdata stab_v.dat v(a_open) v(b_open) v(a_short) v(b_short) v(a_l10n) v(b_l10n)
* Tian's current run: the sources are altered in place, since a reset would expand the
* netlist again
alter @vt_open[acmag]=0
alter @vt_short[acmag]=0
alter @vt_l10n[acmag]=0
alter @it_open[acmag]=1
alter @it_short[acmag]=1
alter @it_l10n[acmag]=1
ac dec 40 10k 10g
let i_ab_open = -i(vt_open)
let i_ab_short = -i(vt_short)
let i_ab_l10n = -i(vt_l10n)
wrdata stab_i.dat i_ab_open i_ab_short i_ab_l10n
.endc
.end
