lna noise figure at schematic level, tt and 27 C

.param vdd=1.8
.temp 27

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50 noisy=0
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the tt models, cells/lna.spice and the .control block of benches/noise.sp are put here by the test

.end
