* lna: inductorless noise-cancelling lna with its own bias, enable and gain step, 0.3 to 1.0 GHz, sky130

.subckt lna IN OUT EN GS VDD VSS

* input coupling, 12 plates of 30 um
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

* common-gate matching device and its load
XM1 X VB1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=16
XR1 VDD X VSS sky130_fd_pr__res_high_po_2p85 L=8.5
XRB S SB VSS sky130_fd_pr__res_high_po_2p85 L=6
XMSB SB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=6

* common-source path, gate dc-coupled to S, cascoded from VB1
XM2 D2 S VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 m=136
XM2C OUT VB1 D2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=48
XRF OUT F VSS sky130_fd_pr__res_high_po_0p69 L=5
XMSF F EN S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=3

* cancelling path
XCC3 G3 X sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XRG3 VB3 G3 VSS sky130_fd_pr__res_high_po_0p35 L=8
XM3 OUT G3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 m=10

* output load
XRL VDD OUT VSS sky130_fd_pr__res_high_po_5p73 L=2.1

* gain step: accumulation capacitor and resistor across OUT, grounded when GS is low
XMCS P OUT P P sky130_fd_pr__pfet_01v8_lvt L=2 W=5 m=30
XRST P Q VSS sky130_fd_pr__res_high_po_5p73 L=0.51
XMST Q GSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=16
XMPG GSB GS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XMNG GSB GS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5

* reference current, a gate-source voltage across RR
XMR1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2
XRR A VSS VSS sky130_fd_pr__res_high_po_0p35 L=14
XMR2 C B A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 m=12
XMP1 C C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=4
XMP2 B C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=4
XMP3 VB1 C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=4
XMP4 VB3 C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=2

* replicas of M1 over M2, and of M3
XMB1 VB1 VB1 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=2
XMB2 MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 m=2
XMB3 VB3 VB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5

* start-up: pulls the mirror on while B is low
XMSP K B VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.5
XMSN K B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMS C K T VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5
XMSE T EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5

* enable
XMPI ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMPE C EN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5
XMNEB B ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMNE1 VB1 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMNE3 VB3 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5

* bias decoupling
XMCB1 VSS VB1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 m=10
XMCB3 VSS VB3 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5 m=4

.ends lna
