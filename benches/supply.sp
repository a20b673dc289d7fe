lna supply sensitivity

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
let supply = vector(3)
let idd = vector(3)
let vs = vector(3)
let vb1 = vector(3)
let supply[0] = 1.62
let supply[1] = 1.8
let supply[2] = 1.98

* EN and GS follow the supply
let k = 0
while k < 3
  alter VDD dc=supply[k]
  alter VEN dc=supply[k]
  alter VGS dc=supply[k]
  op
  let idd[k] = -i(VDD)
  let vs[k] = v(XDUT.S)
  let vb1[k] = v(XDUT.VB1)
  let k = k + 1
end

let idd_low_ma = idd[0]*1000
let idd_nominal_ma = idd[1]*1000
let idd_high_ma = idd[2]*1000
print idd_low_ma
print idd_nominal_ma
print idd_high_ma

* spreads over the supply range, the current against its value at 1.8 V
let idd_spread_pct = 100*(vecmax(idd) - vecmin(idd))/idd[1]
let vs_spread_mv = 1000*(vecmax(vs) - vecmin(vs))
print idd_spread_pct
print vs_spread_mv

* the mirror output that feeds VB1 runs out of headroom first at the low supply
let vb1_headroom_v = supply[0] - vb1[0]
print vb1_headroom_v
.endc

.end
