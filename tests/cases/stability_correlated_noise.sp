the two-port of stability_correlated.sp driven from a 50 ohm source held at 290 K

VSRC src 0 dc 0 ac 1
RS src in 50 noisy=0
CL out 0 200f
R1 in mid 20
C1 mid 0 3p
R2 mid 0 100
G1 out 0 mid 0 0.02
R3 out 0 300
R4 mid out 2k
L1 in x 5n
R5 x 0 400
.temp 60

.control
set num_threads=1
noise v(out) VSRC lin 1 0.25e9 0.25e9
let nout = onoise_spectrum^2
ac lin 1 0.25e9 0.25e9
let h = abs(v(out)/v(src))
let nf_db = 10*log10(1 + noise1.nout/(4*1.380649e-23*290*50*h^2))
print nf_db
.endc

.end
