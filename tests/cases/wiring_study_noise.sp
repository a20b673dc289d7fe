wiring study noise bench on the hand-written divider at 1 MHz

VSRC SRC 0 DC 0 AC 1
RS SRC IN 50 noisy=0
XDUT IN OUT 0 divider
.include cells.spice

.control
set num_threads=1
noise v(OUT) VSRC lin 1 1e6 1e6
let nout = onoise_spectrum^2
ac lin 1 1e6 1e6
let h = abs(v(OUT)/v(SRC))
let nf_db = 10*log10(1 + noise1.nout/(4*1.380649e-23*290*50*h^2))
print nf_db
.endc

.end
