known input resistance through the off bench's formula

* 500 ohm with a capacitor across it, whose reactance must not enter the resistance
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
RIN IN 0 500
CIN IN 0 1p
ROUT OUT 0 1k

* the .control block of benches/off.sp is put here by the test

.end
