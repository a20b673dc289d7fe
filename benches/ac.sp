lna gain and input match

.include $ROOT/benches/bias.inc

VDD VDD 0 {vdd}
XBIAS VDD 0 VB1 VB3 lna_bench_bias
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
CL OUT 0 200f
XDUT IN OUT VDD 0 VB1 VB3 lna

.control
set num_threads=1
ac lin 71 0.3e9 1.0e9
let gain = db(v(OUT)/v(IN))
let s11 = db(2*v(IN)/v(SRC) - 1)
meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac gain_900m_db find gain at=0.9e9
.endc

.end
