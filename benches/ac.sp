lna gain and input match in both gain settings

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

* a start near the enabled operating point spares ngspice its gmin stepping on the extracted cell
.nodeset v(XDUT.VB1)=1.5 v(XDUT.B)=1.3 v(XDUT.C)=1.05 v(XDUT.A)=0.8 v(XDUT.MID)=0.69 v(XDUT.VB3)=0.78
+ v(XDUT.S)=0.66 v(XDUT.X)=1.14 v(XDUT.D2)=0.6 v(OUT)=1.18

.control
set num_threads=1
ac lin 71 0.3e9 1.0e9
let gain = db(v(OUT)/v(IN))
let s11 = db(2*v(IN)/v(SRC) - 1)
meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac gain_900m_db find gain at=0.9e9

* low gain setting
alter VGS dc=0
ac lin 71 0.3e9 1.0e9
let gain_low = db(v(OUT)/v(IN))
let s11_low = db(2*v(IN)/v(SRC) - 1)
meas ac s11_low_max_db max s11_low
meas ac gain_low_900m_db find gain_low at=0.9e9
let gain_step_db = ac1.gain_900m_db - gain_low_900m_db
print gain_step_db
.endc

.end
