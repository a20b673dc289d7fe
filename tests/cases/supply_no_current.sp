a stand-in that draws no supply current under the supply bench

.param vdd=1.8

* S and VB1 hang on a copy of VDD, so nothing flows from VDD itself
.subckt lna IN OUT EN GS VDD VSS
ECOPY COPY VSS VDD VSS 1
RS1 COPY S 3k
RS2 S VSS 1k
RB1 COPY VB1 1k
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
