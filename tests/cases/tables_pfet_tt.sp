pfet_01v8_lvt W 5 L 1 with 4 fingers at Vsg 0.77 V and Vsd 0.77 and 0.3 V, with 1 mV steps, tt

* the kit's tt section is put here by the test

vs s 0 dc 1.8
vb b 0 dc 1.8
vg g 0 dc 1.03
vd d 0 dc 1.03
XMP d g s b sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=4

.control
set num_threads=1
op
let id_sat_a = i(vd)
print id_sat_a
alter vg dc=1.031
op
let id_sat_sg_low_a = i(vd)
print id_sat_sg_low_a
alter vg dc=1.029
op
let id_sat_sg_high_a = i(vd)
print id_sat_sg_high_a
alter vg dc=1.03
alter vd dc=1.031
op
let id_sat_sd_low_a = i(vd)
print id_sat_sd_low_a
alter vd dc=1.029
op
let id_sat_sd_high_a = i(vd)
print id_sat_sd_high_a
alter vd dc=1.5
op
let id_low_a = i(vd)
print id_low_a
alter vd dc=1.501
op
let id_low_sd_low_a = i(vd)
print id_low_sd_low_a
alter vd dc=1.499
op
let id_low_sd_high_a = i(vd)
print id_low_sd_high_a
.endc

.end
