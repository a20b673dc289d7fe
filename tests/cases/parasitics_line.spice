* a strap of three equal pieces fed from the port W, with a gate on each piece, and a
* branch that no wiring resistor reaches
.subckt line W G VSS
Rw0 W W__a 10
Rw1 W__a W__b 10
Rw2 W__b W__c 10
Rw3 G G__a 5
Cw0 W__a G 1e-15
Cw1 G__a W__c 2e-15
Cw2 W__b VSS 4e-15
Cw3 W__c W__a 3e-15
X0 VSS W__a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X1 VSS W__b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X2 VSS W__c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
X3 VSS W__d VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
.ends line
