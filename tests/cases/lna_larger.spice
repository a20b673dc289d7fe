* lna with 20 input plates, the engine's netlist of specs/lna.tcl with its plate count changed, for the area tests

.subckt lna IN OUT EN GS VDD VSS

* input coupling, 20 plates of 30 um stacked in pairs
XCIN1 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN2 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN3 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN4 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN5 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN6 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN7 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN8 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN9 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN10 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN11 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN12 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN13 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN14 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN15 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN16 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN17 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN18 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCIN19 S IN sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCIN20 IN S sky130_fd_pr__cap_mim_m3_2 W=30 L=30

* common-gate matching device and its load
XM1 X VB1 S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=20 ad=0.825 as=0.8975 pd=5.33 ps=5.859
XR1 VDD X VSS sky130_fd_pr__res_high_po_2p85 L=6.9
XRB S SB VSS sky130_fd_pr__res_high_po_2p85 L=5
XMSB SB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=9 ad=0.9056 as=0.9056 pd=5.9178 ps=5.9178

* common-source path, gate dc-coupled to S, cascoded from VB1
XM2 D2 S VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 m=168 ad=0.4125 as=0.4168 pd=2.83 ps=2.8632
XM2C OUT VB1 D2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=57 ad=0.8377 as=0.8377 pd=5.4228 ps=5.4228
XRF OUT F VSS sky130_fd_pr__res_high_po_0p69 L=4.2
XMSF F EN S VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=4 ad=0.825 as=1.1875 pd=5.33 ps=7.975

* cancelling path
XCC3 G3 X sky130_fd_pr__cap_mim_m3_2 W=16 L=16
XRG3 VB3 G3 VSS sky130_fd_pr__res_high_po_0p35 L=8
XM3 OUT G3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 m=12 ad=0.4125 as=0.4729 pd=2.83 ps=3.295

* output load
XRL VDD OUT VSS sky130_fd_pr__res_high_po_5p73 L=1.7

* gain step: accumulation capacitor and resistor across OUT, grounded when GS is low
XMCS P OUT P P sky130_fd_pr__pfet_01v8_lvt L=2 W=5 m=30 ad=0.725 as=0.7733 pd=5.29 ps=5.6427
XRST P Q VSS sky130_fd_pr__res_high_po_5p73 L=0.51
XMST Q GSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=16 ad=0.825 as=0.9156 pd=5.33 ps=5.9912
XMPG GSB GS VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNG GSB GS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reference current, a gate-source voltage across RR
XMR1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRR A VSS VSS sky130_fd_pr__res_high_po_0p35 L=12
XMR2 C B A VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 m=12 ad=0.825 as=0.9458 pd=5.33 ps=6.2117
XMP1 C C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=4 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMP2 B C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=4 ad=0.725 as=1.0875 pd=5.29 ps=7.935
XMP3 VB1 C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=5 ad=0.87 as=0.87 pd=6.348 ps=6.348
XMP4 VB3 C VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=5 m=2 ad=0.725 as=1.45 pd=5.29 ps=10.58

* replicas of M1 over M2, and of M3
XMB1 VB1 VB1 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 m=2 ad=0.825 as=1.55 pd=5.33 ps=10.62
XMB2 MID MID VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 m=2 ad=0.4125 as=0.775 pd=2.83 ps=5.62
XMB3 VB3 VB3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* start-up: pulls the mirror on while B is low
XMSP K B VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSN K B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMS C K T VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMSE T EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* enable
XMPI ENB EN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPE C EN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNEB B ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNE1 VB1 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNE3 VB3 ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* bias decoupling
XCB1 VB1 VSS sky130_fd_pr__cap_mim_m3_2 W=30 L=30
XCB3 VB3 VSS sky130_fd_pr__cap_mim_m3_2 W=18 L=18

.ends lna
