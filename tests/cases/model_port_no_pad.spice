* a port file without its pad (tests/test_modelbench.py)
.subckt bench_port src pin rfin vss
Rs src pin 50 noisy=0
Lbw pin bw 1n
Rbw bw rfin 0.314
.ends bench_port
