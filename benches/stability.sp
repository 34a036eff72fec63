* stability: R_F loop margin and the impedance into the open fbk node
.include ../design/lna.spice
.include lib/open.spice
.include lib/port.spice
.param rfsel=1
.param vinj=1 iinj=0
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vrf0d rf0d 0 {vdd}
* pin open
xo a_open b_open pin_open vraw en rf0 rf1 bench_open
Vt_open b_open a_open dc 0 ac {vinj}
It_open 0 b_open dc 0 ac {iinj}
Ro_open pin_open 0 1e12
* pin shorted
xs a_short b_short 0 vraw en rf0 rf1 bench_open
Vt_short b_short a_short dc 0 ac {vinj}
It_short 0 b_short dc 0 ac {iinj}
* pin shunted by 10 nH
xl a_l10n b_l10n pin_l10n vraw en rf0 rf1 bench_open
Vt_l10n b_l10n a_l10n dc 0 ac {vinj}
It_l10n 0 b_l10n dc 0 ac {iinj}
Lsh pin_l10n 0 10n
* impedance into the open fbk node: this code, and code 01 (rf0 high, rf1 low)
xz z_code b_zc pin_zc vraw en rf0 rf1 bench_open
xpz 0 pin_zc b_zc 0 bench_port
Iz_code 0 z_code dc 0 ac 1
xz1 z_01 b_z1 pin_z1 vraw en rf0d 0 bench_open
xpz1 0 pin_z1 b_z1 0 bench_port
Iz_01 0 z_01 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 10g
wrdata stab_v.dat v(a_open) v(b_open) v(a_short) v(b_short) v(a_l10n) v(b_l10n)
wrdata stab_z.dat v(z_code) v(z_01)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 10k 10g
let i_ab_open = -i(vt_open)
let i_ab_short = -i(vt_short)
let i_ab_l10n = -i(vt_l10n)
wrdata stab_i.dat i_ab_open i_ab_short i_ab_l10n
.endc
.end
