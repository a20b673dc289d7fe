matched 50 ohm shunt resistor at 100 C, noise figure against a 290 K source

* no instance temp here, because temp=16.85 on a resistor gave 317 K in ngspice 45
.temp 100

VSRC SRC 0 DC 0 AC 1
* the source is held at 290 K by leaving its noise out and adding it back below
RS SRC OUT 50 noisy=0
RSH OUT 0 50

* the .control block of benches/noise.sp is put here by the test

.end
