lna operating point

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* a start near the enabled operating point spares ngspice its gmin stepping on the extracted cell
.nodeset v(XDUT.VB1)=1.5 v(XDUT.B)=1.3 v(XDUT.C)=1.05 v(XDUT.A)=0.8 v(XDUT.MID)=0.69 v(XDUT.VB3)=0.78
+ v(XDUT.S)=0.66 v(XDUT.X)=1.14 v(XDUT.D2)=0.6 v(OUT)=1.18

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
