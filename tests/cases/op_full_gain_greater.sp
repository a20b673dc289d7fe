known supply currents through the op bench's formulas, the full gain setting drawing more

.param vdd=1.8

* 5 mA with GS high, 4 mA with GS low and 2 uA with EN low
.subckt lna IN OUT EN GS VDD VSS
BDD VDD VSS I = V(EN,VSS) > 0.9 ? (V(GS,VSS) > 0.9 ? 5m : 4m) : 2u
* the bench prints the internal nodes S, X, VB1 and VB3
RTIE1 S VSS 1k
RTIE2 X VSS 1k
RTIE3 VB1 VSS 1k
RTIE4 VB3 VSS 1k
RTIE5 OUT VSS 1k
.ends lna

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the .control block of benches/op.sp is put here by the test

.end
