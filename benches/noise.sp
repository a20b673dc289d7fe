lna noise figure at 0.9 GHz

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
* the source is held at 290 K by leaving its noise out and adding it back below
RS SRC IN 50 noisy=0
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* a start near the enabled operating point spares ngspice its gmin stepping on the extracted cell
.nodeset v(XDUT.VB1)=1.5 v(XDUT.B)=1.3 v(XDUT.C)=1.05 v(XDUT.A)=0.8 v(XDUT.MID)=0.69 v(XDUT.VB3)=0.78
+ v(XDUT.S)=0.66 v(XDUT.X)=1.14 v(XDUT.D2)=0.6 v(OUT)=1.18

.control
set num_threads=1
* ngspice has no noise analysis under KLU, which the configuration selects for the other benches
option sparse
noise v(OUT) VSRC lin 1 0.9e9 0.9e9
let nout = onoise_spectrum^2
ac lin 1 0.9e9 0.9e9
let h = abs(v(OUT)/v(SRC))
let nf_db = 10*log10(1 + noise1.nout/(4*1.380649e-23*290*50*h^2))
print nf_db
.endc

.end
