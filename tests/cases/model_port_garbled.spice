* a port file with its pad value garbled (tests/test_modelbench.py)
.subckt bench_port src pin rfin vss
Rs src pin 50 noisy=0
Lbw pin bw 1n
Rbw bw rfin 0.314
Cpad rfin vss 2x00f
.ends bench_port
