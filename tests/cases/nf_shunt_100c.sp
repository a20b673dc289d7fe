matched 50 ohm shunt resistor at 100 C, noise figure against a 290 K source

* no instance temp here, because temp=16.85 on a resistor gave 317 K in ngspice 45
.temp 100

VSRC SRC 0 DC 0 AC 1
* the source is held at 290 K by leaving its noise out and adding it back below
RS SRC OUT 50 noisy=0
RSH OUT 0 50

.control
set num_threads=1
noise v(OUT) VSRC lin 1 0.9e9 0.9e9
let nout = onoise_spectrum^2
ac lin 1 0.9e9 0.9e9
let h = abs(v(OUT)/v(SRC))
let nf_db = 10*log10(1 + noise1.nout/(4*1.380649e-23*290*50*h^2))
print nf_db
.endc

.end
