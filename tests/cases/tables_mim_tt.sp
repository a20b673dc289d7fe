MIM plates of cap_mim_m3_1 and cap_mim_m3_2 at 0.3 GHz, sides 30 and 25 um, tt

* the kit's tt section is put here by the test

v1 t1 0 dc 0 ac 1
XC1 t1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30
v2 t2 0 dc 0 ac 1
XC2 t2 0 sky130_fd_pr__cap_mim_m3_2 W=30 L=30
v3 t3 0 dc 0 ac 1
XC3 t3 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25
v4 t4 0 dc 0 ac 1
XC4 t4 0 sky130_fd_pr__cap_mim_m3_2 W=25 L=25

.control
set num_threads=1
ac lin 1 0.3e9 0.3e9
let omega = 2 * pi * 0.3e9
let m3_1_30_f = -imag(i(v1)) / omega
let m3_2_30_f = -imag(i(v2)) / omega
let m3_1_25_f = -imag(i(v3)) / omega
let m3_2_25_f = -imag(i(v4)) / omega
print m3_1_30_f m3_2_30_f m3_1_25_f m3_2_25_f
.endc

.end
