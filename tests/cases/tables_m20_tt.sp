nfet_01v8 W 5 L 0.15 with 20 fingers at Vgs 0.82 V, Vds 0.5 V and Vsb 0.66 V, tt

* the kit's tt section is put here by the test

vg g 0 dc 0.82 ac 1
vd d 0 dc 0.5
vs s 0 dc 0
vb b 0 dc -0.66
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=20
* the drain current sensed by vd is the noise output
h1 out 0 vd 1

.control
set num_threads=1
set filetype=ascii
* ngspice has no noise analysis under KLU
option sparse
op
let id_a = -i(vd)
print id_a
alter vg dc=0.819
op
let id_low_a = -i(vd)
print id_low_a
alter vg dc=0.821
op
let id_high_a = -i(vd)
print id_high_a
alter vg dc=0.82
noise v(out) vg lin 8 0.3e9 1.0e9 1
setplot previous
write tables_m20_tt.noise.raw
.endc

.end
