lna noise figure at 0.9 GHz

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
* the source is held at 290 K by leaving its noise out and adding it back below
RS SRC IN 50 noisy=0
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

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
