lna supply currents at schematic level, tt and 27 C

.param vdd=1.8
.temp 27

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
RS IN 0 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* the tt models, cells/lna.spice and the .control block of benches/op.sp are put here by the test

.end
