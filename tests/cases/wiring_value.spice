* hand-written extracted cell with a wiring capacitor whose value cannot be read
.subckt cell IN VSS
X0 s__a_1_1t0 IN VSS sky130_fd_pr__res_high_po_2p85 l=5.1
Rw0 s s__a_1_1t0 2.0
Cw0 s VSS 1.2.3f
.ends cell
