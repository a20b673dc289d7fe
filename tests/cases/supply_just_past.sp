a current spread and a VB1 headroom just past their bounds

.param vdd=1.8

* 1 mS and 5.2588 mA give a 5.1 percent spread
* VB1 at 143/162 of VDD leaves 0.19 V at 1.62 V, its divider hanging on a copy of VDD to draw no supply current
.subckt lna IN OUT EN GS VDD VSS
RDD VDD VSS 1k
IDD VDD VSS 5.2588m
ECOPY COPY VSS VDD VSS 1
RB1 COPY VB1 19k
RB2 VB1 VSS 143k
RTIE1 S VSS 1k
RTIE2 OUT VSS 1k
.ends lna

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the .control block of benches/supply.sp is put here by the test

.end
