nfet_01v8 W 5 L 0.15, one finger at Vgs 0.85 V, Vds 0.6 V and Vsb 1.05 V, with 1 mV steps, tt

* the kit's tt section is put here by the test

vg g 0 dc 0.85
vd d 0 dc 0.6
vs s 0 dc 0
vb b 0 dc -1.05
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=5

.control
set num_threads=1
op
let id_a = -i(vd)
print id_a
alter vg dc=0.849
op
let id_vg_low_a = -i(vd)
print id_vg_low_a
alter vg dc=0.851
op
let id_vg_high_a = -i(vd)
print id_vg_high_a
alter vg dc=0.85
alter vd dc=0.599
op
let id_vd_low_a = -i(vd)
print id_vd_low_a
alter vd dc=0.601
op
let id_vd_high_a = -i(vd)
print id_vd_high_a
alter vd dc=0.6
alter vb dc=-1.051
op
let id_vb_low_a = -i(vd)
print id_vb_low_a
alter vb dc=-1.049
op
let id_vb_high_a = -i(vd)
print id_vb_high_a
.endc

.end
