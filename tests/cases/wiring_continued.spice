* hand-written extracted cell written with continuation lines
.subckt cell IN
+ VSS
X0 s__a_1_1t0 IN
+ VSS__label1xt0 sky130_fd_pr__res_high_po_2p85
+ l=5.1
Rw0 s s__a_1_1t0
+ 2.0
Cw0 s__a_1_1t0
* a comment inside the element
+ VSS__label1xt0 1.2e-15
Rw1 VSS VSS__label1xt0 0.5
Cw1 s IN 2f
.ends cell
