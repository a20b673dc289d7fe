lna gain and input match in both gain settings

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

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
