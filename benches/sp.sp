lna two-port parameters, stability and noise from 1 MHz to 20 GHz

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VGS GS 0 {vdd}
* each port drives through its own 50 ohm in every analysis, so port 1 biases IN as the op bench's source resistor does
VP1 IN 0 DC 0 AC 1 portnum 1 z0 50
* port 2 is DC-blocked, because 50 ohm on OUT pulls the self-biased cascode off its operating point
CBLOCK OUT P2 1m
RDETACH P2 P2R 1m
VP2 P2R 0 DC 0 AC 0 portnum 2 z0 50
XDUT IN OUT EN GS VDD 0 lna

* a start near the enabled operating point spares ngspice its gmin stepping on the extracted cell
.nodeset v(XDUT.VB1)=1.5 v(XDUT.B)=1.3 v(XDUT.C)=1.05 v(XDUT.A)=0.8 v(XDUT.MID)=0.69 v(XDUT.VB3)=0.78
+ v(XDUT.S)=0.66 v(XDUT.X)=1.14 v(XDUT.D2)=0.6 v(OUT)=1.18

* the kit's mismatch switch, which is 1 in a mismatch sample
.csparam mismatch_sample = {MC_MM_SWITCH}

.control
set num_threads=1

* the op bench's fixture, with port 2 lifted off
alter RDETACH 1e12
op
let vout_op_v = v(OUT)
print vout_op_v

* the fixture that the sp analysis solves
alter RDETACH 1m
op
let vout_v = v(OUT)
print vout_v
let vout_shift_mv = 1000*abs(op2.vout_v - op1.vout_op_v)
print vout_shift_mv
* a port that loads the output would judge a dead amplifier, so the analysis is left out and no stability figure is printed
if vout_shift_mv > 10
  echo "port 2 moves V(OUT) by more than 10 mV from the op bench's fixture, so the sp analysis is not run"
else
  * a mismatch sample is judged on mu alone, so its S-parameters are solved under KLU without noise, in a third of the time
  if mismatch_sample > 0
    let noise_parameters = 0
    print noise_parameters
    sp dec 10 1e6 20e9 0
    let Rbase = 50
    wrs2p sweep.s2p
    sp lin 1 0.9e9 0.9e9 0
    let Rbase = 50
    wrs2p band.s2p
    sp lin 1 20e9 20e9 0
    let Rbase = 50
    wrs2p top.s2p
  else
    let noise_parameters = 1
    print noise_parameters

    * the noise bench's sparse solver, because ngspice's sp noise under KLU reads wrong
    option sparse
    set numdgt = 12

    * ten points a decade end at 19.95 GHz, so the noise frequency and 20 GHz are solved on their own
    sp dec 10 1e6 20e9 1
    let Rbase = 50
    wrs2p sweep.s2p
    wrdata sweep_cy.txt Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
    sp lin 1 0.9e9 0.9e9 1
    let Rbase = 50
    wrs2p band.s2p
    wrdata band_cy.txt Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
    sp lin 1 20e9 20e9 1
    let Rbase = 50
    wrs2p top.s2p
    wrdata top_cy.txt Cy_1_1 Cy_1_2 Cy_2_1 Cy_2_2
  end
end
.endc

.end
