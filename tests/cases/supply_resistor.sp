supply spreads of a resistive load through the supply bench's formulas

.param vdd=1.8

* 1.45 mS from VDD in all, with S at a quarter and VB1 at four fifths of VDD
.subckt lna IN OUT EN GS VDD VSS
RDD VDD VSS 1k
RS1 VDD S 3k
RS2 S VSS 1k
RB1 VDD VB1 1k
RB2 VB1 VSS 4k
RTIE OUT VSS 1k
.ends lna

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the .control block of benches/supply.sp is put here by the test

.end
