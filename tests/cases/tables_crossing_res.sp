res_high_po 0.35 um wide at ff transistors with res and cap high, 100 C

* the kit's combined folder is put in place of KIT by the test
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include KIT/continuous/parameters_fet_ff.spice
.include KIT/continuous/parameters_res_high.spice
.include KIT/continuous/parameters_cap_high.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_fet.spice
.include KIT/continuous/models_resistors.spice
.include KIT/continuous/models_capacitors.spice
.temp 100

VR T 0 0.1
XR T 0 0 sky130_fd_pr__res_high_po w=0.35 l=8

.control
op
let r_ohm = -0.1/i(VR)
print r_ohm
.endc

.end
