wiring divider at DC and at the pole of R1 with 1 pF

V1 A 0 DC 1 AC 1
XCELL A B 0 divider
.include cell.spice

.control
set num_threads=1
op
let dc_gain = v(b)
print dc_gain
ac lin 1 159.1549431e6 159.1549431e6
let ac_gain = mag(v(b))
print ac_gain
.endc

.end
