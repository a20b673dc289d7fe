gain step through the ac bench's formulas, GS high doubling the gain

.param vdd=1.8

* OUT is twice IN with GS high and equal to IN with GS low, a step of 6.021 dB
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
* a matched input would put S11 at minus infinity, which db() refuses
RIN IN 0 100
BOUT OUT 0 V = V(IN) * (1 + V(GS)/1.8)

* the .control block of benches/ac.sp is put here by the test

.end
