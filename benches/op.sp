lna operating point

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

.control
set num_threads=1
op
let idd_full_ma = -i(VDD)*1000
let vout_v = v(OUT)
let vs_v = v(XDUT.S)
let vx_v = v(XDUT.X)
let vb1_v = v(XDUT.VB1)
let vb3_v = v(XDUT.VB3)
print vout_v
print vs_v
print vx_v
print vb1_v
print vb3_v

* low gain setting
alter VGS dc=0
op
let idd_low_ma = -i(VDD)*1000
let vout_low_v = v(OUT)
print vout_low_v

* the binding current is the greater of the two settings
let idd_ma = op1.idd_full_ma
if idd_low_ma > idd_ma
  let idd_ma = idd_low_ma
end
print idd_ma

* disabled, as while the sequencer waits for power-good
alter VEN dc=0
op
let idd_off_ua = -i(VDD)*1e6
print idd_off_ua
.endc

.end
