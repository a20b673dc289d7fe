lna gain, match at the band's low edge, noise figure and supply current at schematic level, tt and 27 C

.param vdd=1.8
.temp 27

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50 noisy=0
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the tt models and the netlist under test are put here by the test

.control
set num_threads=1
option sparse
op
let idd_ma = -i(VDD)*1000
print idd_ma
ac lin 15 0.3e9 1.0e9
let gain = db(v(OUT)/v(IN))
let s11 = db(2*v(IN)/v(SRC) - 1)
meas ac gain_min_db min gain
meas ac s11_low_edge_db find s11 at=0.3e9
meas ac s11_max_db max s11
noise v(OUT) VSRC lin 1 0.9e9 0.9e9
let nout = onoise_spectrum^2
ac lin 1 0.9e9 0.9e9
let h = abs(v(OUT)/v(SRC))
let nf_db = 10*log10(1 + noise1.nout/(4*1.380649e-23*290*50*h^2))
print nf_db
.endc

.end
