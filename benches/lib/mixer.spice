* bench_mixer: stand-in mixer load
.subckt bench_mixer inp inn gnd
* wire from the balun, per side
Cwp inp gnd 50f
Cwn inn gnd 50f
* AC coupling, since the balun outputs sit near vdd
Ccp inp gp 20p
Ccn inn gn 20p
* gate bias, noiseless so the bench adds no noise at the balun outputs
Vb vb gnd 1.1
Rbp vb gp 20k noisy=0
Rbn vb gn 20k noisy=0
* loads on the mixer's own supply, so the IP's supply current is not masked
Vmx vmx gnd 1.8
Rlp vmx dp 500
Rln vmx dn 500
* input pair, W 40 um L 0.15 um
XMp dp gp tail gnd sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XMn dn gn tail gnd sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
Itail tail gnd 2m
.ends bench_mixer
