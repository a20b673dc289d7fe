a supply current that falls as VDD rises, through the supply bench's formulas

.param vdd=1.8

* 2.76 mA at 1.62 V, 2.4 mA at 1.8 V and 2.04 mA at 1.98 V
.subckt lna IN OUT EN GS VDD VSS
BDD VDD VSS I = 6m - 2m*V(VDD,VSS)
RTIE1 S VSS 1k
RTIE2 VB1 VSS 1k
RTIE3 OUT VSS 1k
.ends lna

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the .control block of benches/supply.sp is put here by the test

.end
