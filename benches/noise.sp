lna noise figure at 0.9 GHz

.include $ROOT/benches/bias.inc

VDD VDD 0 {vdd}
XBIAS VDD 0 VB1 VB3 lna_bench_bias
VSRC SRC 0 DC 0 AC 1
* the source is held at 290 K by leaving its noise out and adding it back below
RS SRC IN 50 noisy=0
CL OUT 0 200f
XDUT IN OUT VDD 0 VB1 VB3 lna

.control
set num_threads=1
noise v(OUT) VSRC lin 1 0.9e9 0.9e9
let nout = onoise_spectrum^2
ac lin 1 0.9e9 0.9e9
let h = abs(v(OUT)/v(SRC))
let nf_db = 10*log10(1 + noise1.nout/(4*1.380649e-23*290*50*h^2))
print nf_db
.endc

.end
