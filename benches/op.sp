lna operating point

.include $ROOT/benches/bias.inc

VDD VDD 0 {vdd}
XBIAS VDD 0 VB1 VB3 lna_bench_bias
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT VDD 0 VB1 VB3 lna

.control
set num_threads=1
op
let idd_ma = -i(VDD)*1000
let vout_v = v(OUT)
let vs_v = v(XDUT.S)
let vx_v = v(XDUT.X)
print idd_ma
print vout_v
print vs_v
print vx_v
.endc

.end
