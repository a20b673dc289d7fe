* hand-written extracted divider, IN through R0 to OUT and through R1 to VSS, with wiring in each net
.subckt divider IN OUT VSS
R0 IN__label0xt0 OUT__label1xt0 1k
R1 OUT__label1xt1 VSS__label2xt0 1k
Rw0 IN IN__label0xt0 100
Rw1 OUT__label1xt0 OUT__label1xt1 200
Rw2 OUT OUT__label1xt1 50
Rw3 VSS__label2xt0 VSS 500
Cw0 OUT__label1xt1 VSS__label2xt0 1p
.ends divider
