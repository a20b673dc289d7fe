two-port with correlated noise and a reactive optimum, sp against noise at 60 C

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in mid 20
C1 mid 0 3p
R2 mid 0 100
G1 out 0 mid 0 0.02
R3 out 0 300
R4 mid out 2k
L1 in x 5n
R5 x 0 400
.temp 60

.control
set num_threads=1
option sparse
set numdgt = 12
sp lin 1 0.25e9 0.25e9 1
let Rbase = 50
wrs2p point.s2p
wrdata point_cy.txt Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
let nfmin_db = real(NFmin)
let rn_ohm = real(Rn)
let sopt_re = real(SOpt)
let sopt_im = imag(SOpt)
print nfmin_db rn_ohm sopt_re sopt_im
.endc

.end
