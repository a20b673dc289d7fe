* hand-written extracted cell, nets IN, OUT, VSS and s in pieces
.subckt cell IN OUT VSS
X0 s__a_1_1t0 IN__label0xt1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 OUT__label2xt0 s VSS__label1xt1 VSS__label1xt2 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 OUT s__a_1_1t1 VSS sky130_fd_pr__res_high_po_2p85 l=5.1
Rw0 IN IN__label0xt1 1.5
Rw1 s s__a_1_1t0 2.0
Rw2 s__a_1_1t0 s__a_1_1t1 3.0
Rw3 VSS VSS__label1xt0 0.5
Rw4 VSS__label1xt0 VSS__label1xt1 0.5
Rw5 VSS__label1xt1 VSS__label1xt2 0.5
Rw6 OUT OUT__label2xt0 4.0
Cw0 s__a_1_1t0 VSS__label1xt0 1.2e-15
Cw1 s IN__label0xt1 3.4f
Cw2 OUT__label2xt0 VSS__label1xt2 5.6e-16
Cw3 s__a_1_1t1 OUT 7.8e-16
.ends cell
