* bench_port: 50 ohm port, bond wire and pad
.subckt bench_port src pin rfin vss
* The port resistor is noiseless, so the post code can hold the source at 290 K at every
* corner. The bond wire's loss resistor is a real loss and stays noisy.
Rs src pin 50 noisy=0
* input bond wire, 1.0 nH, Q 20 at 1 GHz
Lbw pin bw 1n
Rbw bw rfin 0.314
* pad and ESD
Cpad rfin vss 200f
.ends bench_port
