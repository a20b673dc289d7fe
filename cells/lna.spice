* lna: inductorless noise-cancelling lna core, 0.3 to 1.0 GHz, sky130

.subckt lna IN OUT VDD VSS VB1 VB3

* input coupling, 15 plates of 30 um
XCIN1 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN2 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN3 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN4 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN5 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN6 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN7 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN8 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN9 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN10 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN11 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN12 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN13 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN14 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN15 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* common-gate matching device and its load
XM1 X VB1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=28
XR1 VDD X VSS sky130_fd_pr__res_high_po_2p85 L=4.88
XRB S VSS VSS sky130_fd_pr__res_high_po_2p85 L=4.35

* common-source path, gate dc-coupled to S, cascoded from VB1
XM2 D2 S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 m=168
XM2C OUT VB1 D2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=60
XRF OUT S VSS sky130_fd_pr__res_high_po_0p69 L=2.28

* cancelling path
XCC3 G3 X sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XRG3 VB3 G3 VSS sky130_fd_pr__res_high_po_0p35 L=8
XM3 OUT G3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 m=24

* output load
XRL VDD OUT VSS sky130_fd_pr__res_high_po_5p73 L=1.82

.ends lna
