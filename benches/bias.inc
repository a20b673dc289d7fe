* bench bias for the lna core: replica stacks that track the corner

.subckt lna_bench_bias VDD VSS VB1 VB3

* VB1: M1 over M2 at their design current densities and finger widths
* fingers are separate instances so that each draws its own mismatch, as the extracted cell's do
IB1 VDD VB1 100u
XMR1A VB1 VB1 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5
XMR1B VB1 VB1 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5
XMR2A MID MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMR2B MID MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMR2C MID MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
XMR2D MID MID VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
CB1 VB1 VSS 1n

* VB3: M3 at its design current density
IB3 VDD VB3 16.67u
XMR3 VB3 VB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5
CB3 VB3 VSS 1n

.ends lna_bench_bias
