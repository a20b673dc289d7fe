lna input with the supply off

* an uncharged tag: supply and control inputs at 0 V while the antenna still drives IN
VDD VDD 0 0
VEN EN 0 0
VGS GS 0 0
VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
CL OUT 0 200f
XDUT IN OUT EN GS VDD 0 lna

.control
set num_threads=1
ac lin 1 0.9e9 0.9e9
let yin = (v(SRC) - v(IN))/(50*v(IN))
let rin_off_kohm = 1e-3/real(yin)
print rin_off_kohm
.endc

.end
