* rfmap: the impedance into the open fbk node, this R_F code and code 01
.include ../design/lna.spice
.include lib/open.spice
.include lib/port.spice
.param rfsel=1
Vsup vraw 0 {vdd}
Ven en 0 {vdd}
Vrf0 rf0 0 {vdd*(rfsel-2*floor(rfsel/2))}
Vrf1 rf1 0 {vdd*floor(rfsel/2)}
Vrf0d rf0d 0 {vdd}
* this code
xz z_code b_zc pin_zc vraw en rf0 rf1 bench_open
xpz 0 pin_zc b_zc 0 bench_port
Iz_code 0 z_code dc 0 ac 1
* code 01 (rf0 high, rf1 low)
xz1 z_01 b_z1 pin_z1 vraw en rf0d 0 bench_open
xpz1 0 pin_z1 b_z1 0 bench_port
Iz_01 0 z_01 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 1g
wrdata stab_z.dat v(z_code) v(z_01)
.endc
.end
