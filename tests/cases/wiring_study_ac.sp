wiring study ac bench on the hand-written divider, 1 MHz to the pole of R1 with 1 pF

VSRC SRC 0 DC 0 AC 1
RS SRC IN 50
XDUT IN OUT 0 divider
.include cells.spice

.control
set num_threads=1
ac lin 3 1e6 159.1549431e6
let gain = db(v(OUT)/v(IN))
let s11 = db(2*v(IN)/v(SRC) - 1)
meas ac gain_min_db min gain
meas ac s11_max_db max s11
.endc

.end
