nfet_01v8 W 5 L 0.15 enable switches at Vds 20 mV, 8 fingers at Vgs 1.8 V and Vsb 0, 4 fingers at Vgs 1.14 V and Vsb 0.66 V, tt

* the kit's tt section is put here by the test

vg g 0 dc 1.8
vd8 d8 0 dc 0.02
XMSB d8 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=8
* the source of the second sits at 0.66 V with its bulk at ground
vs4 s4 0 dc 0.66
vd4 d4 0 dc 0.68
XMSF d4 g s4 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=4

.control
set num_threads=1
op
let ron_8_ohm = 0.02 / -i(vd8)
print ron_8_ohm
let ron_4_ohm = 0.02 / -i(vd4)
print ron_4_ohm
.endc

.end
