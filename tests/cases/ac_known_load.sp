known input load and voltage gain through the ac bench's formulas

* 100 ohm against the 50 ohm source is a reflection of 1/3 (-9.542 dB), and OUT is twice IN (6.021 dB)
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
RIN IN 0 100
EOUT OUT 0 IN 0 2

* the bench sets VGS to 0 V for its low gain run, which leaves this load as it is
VGS GS 0 1.8

* the .control block of benches/ac.sp is put here by the test

.end
