* hand-written netlist that has lost its .subckt line
X0 s__a_1_1t0 IN VSS sky130_fd_pr__res_high_po_2p85 l=5.1
Rw0 s s__a_1_1t0 2.0
.ends cell
