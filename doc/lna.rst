==========
lna cell
==========

Circuit
=======

The lna cell is a noise-cancelling wideband amplifier for 0.3 to 1.0 GHz. The
common-gate device M1 presents the 50 ohm input at node S. Its channel noise
appears with opposite signs at S and at its drain X. The common-source device
M2 senses S directly, and the cancelling device M3 senses X through Cc3. Both
drive OUT with the same sign for the signal, so the signal adds while the noise
of M1 cancels at OUT. The cell holds its own bias, an enable and a 6 dB gain
step, and no bias port is left.

The schematic is cells/lna.spice. Every device is a kit device: nfet_01v8,
nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po and cap_mim_m3_1.
Resistor lengths are those of the kit's generator classes, whose values
include the contact heads. The sizes are written by the sizing engine from
specs/lna.tcl (doc/engine.rst), and the table below gives them as of commit
294cc57.

The bias currents, hand checks and figures in the later sections of this page
were taken on the first cell, commit c209f03, whose sizes differed in M2 (176
fingers), M2C (60 fingers), R1 (L 7 um), Rb (L 5 um), MSB (8 fingers), RF
(L 4 um), RL (L 1.6 um) and RR (L 12.5 um). The figures of the resized cell
are in doc/engine.rst, under Results.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Connection
     - Role
   * - Cin
     - 15 plates of 30 by 30 um, 27.3 pF
     - S (top plate) to IN
     - input coupling, sets S11 at 0.3 GHz
   * - M1
     - nfet_01v8, 20 fingers of 5 um, L 0.15 um
     - drain X, gate VB1, source S
     - common-gate matching device
   * - R1
     - res_high_po_2p85, L 6.9 um
     - VDD to X
     - common-gate load
   * - Rb, MSB
     - res_high_po_2p85, L 5.1 um, and nfet_01v8, 9 fingers of 5 um
     - S to SB, SB to VSS with gate EN
     - DC path of M1, opened by EN low
   * - M2
     - nfet_01v8_lvt, 168 fingers of 2.5 um, L 0.15 um
     - drain D2, gate S
     - common-source path
   * - M2C
     - nfet_01v8, 57 fingers of 5 um, L 0.15 um
     - drain OUT, gate VB1, source D2
     - cascode of M2
   * - RF, MSF
     - res_high_po_0p69, L 4.4 um, and nfet_01v8, 4 fingers of 5 um
     - OUT to F, F to S with gate EN
     - feedback, opened by EN low
   * - Cc3, Rg3
     - one plate of 16 by 16 um, and res_high_po_0p35, L 8 um
     - X to G3, VB3 to G3
     - coupling and gate bias of M3
   * - M3
     - nfet_01v8, 12 fingers of 2.5 um, L 0.15 um
     - drain OUT, gate G3
     - cancelling transconductor
   * - RL
     - res_high_po_5p73, L 1.7 um
     - VDD to OUT
     - output load

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - RF input, 50 ohm
   * - OUT
     - RF output into the 200 fF mixer input
   * - EN
     - high enables the cell, low leaves leakage only
   * - GS
     - high selects the full gain, low the gain 6 dB lower
   * - VDD, VSS
     - 1.8 V supply and ground

Departures from the plan
------------------------

The gate of M2 is DC-coupled to S, so Cc2 is left out, and M2 is cascoded by
M2C, whose gate shares VB1 with M1. These were the departures of the first
cell and are kept.

M2 and its replica are nfet_01v8_lvt, where the plan names nfet_01v8. The gate
of M1 sits at VB1 = V(S) + VGS1, and with a regular M2 the review found VB1
30 mV under VDD at ss, -40 C, so no current source could feed it. The low
threshold device lowers V(S) by about 0.1 V. M1 stays a regular device,
because an lvt M1 at its low current density runs near weak inversion, and its
transconductance, and with it the input resistance, then moved from 33 to 63
ohm between -40 and 100 C in the schematic.

The bias mirror, the start-up and the two inverters use pfets, which the plan
does not list. A current must be sourced into VB1 from VDD, and the inverse of
EN and GS must be made without a static current. The mirror uses pfet_01v8_lvt,
because the regular pfet_01v8 needs about 1.1 V of gate voltage at these
currents, which left the reference no headroom at -40 C.

Bias
====

A reference current is set by the gate-source voltage of MR1 across RR. MR2
follows node B and forces V(A) = VGS(MR1) across RR, and the pfet mirror MP1
and MP2 returns the current of RR to MR1, so that I = VGS(MR1)/RR. MR1 runs at
a high current density, where its gate voltage falls less with temperature
than at the core's densities. The mirror outputs MP3 and MP4 feed the replica
stacks. MB1 over MB2 copies M1 over M2 finger for finger, so VB1 settles where
M2 sees its replica's current density, and MB3 copies M3 for VB3. The
replica fingers are separate instances in the extracted netlist, so each draws
its own mismatch.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current at tt
   * - reference
     - MR1 (lvt, 2 um), RR (0p35, L 12.5 um), MR2 (lvt, 12 fingers of 5 um)
     - 50 uA in MR1
   * - VB1 replica
     - MP3 (5 fingers), MB1 (2 fingers of 5 um), MB2 (lvt, 2 fingers of 2.5 um)
     - 58 uA
   * - VB3 replica
     - MP4 (2 fingers), MB3 (1 finger of 2.5 um)
     - 27 uA

As a hand check of the reference at tt, 27 C (schematic operating point), V(A)
is 0.704 V and RR measures 13.4 kohm in a separate run, which gives 52.5 uA.
MR1 carries 50.1 uA, about 5 percent less, because MP2 works at a lower drain
voltage than the diode MP1.

The core does not copy the reference exactly. M1's current is set by Rb and
V(S), not by the mirror, and its drain-source voltage is 0.49 V against the
0.81 V of the diode-connected MB1 at tt, so V(S) stands 10 to 40 mV under the
replica's MID on the extracted cell (27 mV at tt on the schematic).
The offset is least at the hot corners, where the noise figure needs the
current, and largest at ss, -40 C. A resistor-defined reference still moves
with the res corner, so the supply current ranges from 3.3 mA at ss_cold to
5.6 mA at ff_hot.

The start-up inverter MSP, MSN watches B. While B is low it turns on MS, which
pulls the mirror's gate line C down through MSE, so the reference cannot rest
at zero current. MSP is a regular pfet, so it is fully off once B rises above
about 1.2 V.

VB1 and VB3 are decoupled to VSS by nfet capacitors MCB1 (10 fingers of 5 by
4 um) and MCB3 (4 fingers), which lie under the MIM array.

Enable
======

EN low turns MPE on, which lifts C to VDD and turns the mirror off, and the
inverter MPI, MNI takes ENB high, so MNEB, MNE1 and MNE3 pull B, VB1 and VB3
to VSS. M1, M2C and M3 are then off, and MSB and MSF open the return of Rb and
the RF path, so no DC path from VDD remains. With the supply at 0 V the same
switches are open, and the input reads 4.2 kohm or more at 0.9 GHz, where Rb
alone had held it at 0.5 kohm.

Gain step
=========

GS low turns MST on through the inverter MPG, MNG, which grounds XRST and the
accumulation capacitor MCS (a pfet_01v8_lvt of 30 fingers of 5 by 2 um whose
drain, source and well are P and whose gate is OUT). The capacitor and resistor
then lie in series across OUT and lower its impedance at RF. No DC current
flows in either setting. With GS high, P floats and OUT sees MCS in series with
the small capacitance of P.

Layout
======

layout/lna.tcl draws the cell with Magic from cells/lna.spice, using the kit's
device generators, so a change of size in the schematic is a change of the
layout. `make layout` writes build/layout/lna.gds.

The sixteen MIM plates (fifteen for Cin and one for Cc3) form a 4 by 4 array
that covers the cell. The bottom plates are joined on met3 into one IN plane,
and the top plates run down each column on met4 to a bus along the south edge,
where a met3 strip under the bus takes S down to the devices. The transistors
and resistors sit in three rows under the array, with routing channels on li,
met1 and met2 above and below each row; neighbouring rows share the channel
between them. The south row holds the RF devices with the enable switches MSB
and MSF, the middle row the mirror outputs, the replicas, the decoupling and
MCS, and the north row the reference, the start-up, the enable inverters and
the rest of the gain step. Wide transistors are folded into several rows, no
further than keeps a row low enough for its tap rungs. One closed ptap ring
on li and met1, tied to VSS, encloses every device, and a tap rung on each
side of every row keeps every device within the latch-up distance of a tap.
Each run of pfets has an ntap ring of its own: MCS's is tied to P, the others
to VDD. VDD, VB3 and EN rise on met2 west of the rows from one channel to the
next.

The kit's generator contacts each finger at one end only at L = 0.15 um, so
poly strips in the gaps tie every finger end to its neighbour's contact, and
every gate is strapped at both ends of its fingers. Met2 under the IN plates
couples to IN, and the inverted swing of OUT multiplies that coupling at the
input. So every channel track is drawn on met1 alone, and only the gate bars
of S are doubled on met2. The straps of VDD and of the bias and control nets
are narrowed to 0.6 and 0.4 um. Every transistor but M1 and M2 joins its
fingers with a thin met2 bar at each end rather than bars that fill them.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Layer
   * - IN
     - west
     - met3
   * - EN, GS
     - west
     - met2
   * - VSS, VDD
     - south
     - met2
   * - OUT
     - east
     - met2

Benches
=======

Each bench instantiates the cell by name, feeds it from `{vdd}` and prints its
figures as `name = number`. signoff supplies the models, temperature and
extracted cell. The source is 50 ohm and OUT is loaded with 200 fF.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - .op with EN and GS high, GS low, then EN low
     - idd_ma, the greater current of the two GS settings; idd_off_ua; node
       voltages of the operating point
   * - ac
     - .ac from 0.3 to 1.0 GHz in 10 MHz steps, GS high then low
     - gain_min_db, v(OUT)/v(IN); s11_max_db, from 2 v(IN)/v(SRC) - 1;
       gain_900m_db; s11_low_max_db; gain_step_db, the full-gain gain less
       the low-gain gain at 0.9 GHz
   * - noise
     - .noise and .ac at 0.9 GHz
     - nf_db
   * - off
     - .ac at 0.9 GHz with VDD, EN and GS at 0 V
     - rin_off_kohm

The noise figure is referred to a source at 290 K at every corner. The source
resistor has `noisy=0`, so the output noise leaves it out, and
F = 1 + Nout / (4 k 290 Rs |H|^2) with H = v(OUT)/v(SRC) from the same
circuit. An instance `temp=16.85` on the source resistor is not used, because
in this ngspice its noise came out at 317 K. The test tests/nf.test runs the
noise bench's own control block on a matched 50 ohm shunt resistor at 100 C,
which must read 3.59 dB (F = 1 + 373.15/290) within 0.02 dB.
tests/bench.test runs the control blocks of the ac and off benches on known
loads in the same way: a 100 ohm input must read an S11 of -9.542 dB, an
output of twice the input a gain of 6.021 dB, and 500 ohm with 1 pF across it
an off-state resistance of 0.5 kohm.

The configuration selects ngspice's KLU solver, which runs the extracted cell
about four times faster than the sparse solver. ngspice has no noise analysis
under KLU, so the noise bench returns to the sparse solver. The op, ac and
noise benches start from a .nodeset near the enabled operating point, which
spares ngspice its gmin stepping on the extracted cell.

Figures
=======

Every figure below is from one whole `signoff run signoff/lna.toml` of commit
c209f03 on 2026-12-24, on the netlist that Magic extracted with wiring
resistance and capacitance and with the cell's own bias. The run ended in
SIGNOFF FAIL with drc, lvs, pex and lock passed and the spec group failed. The
s11 and s11_mc rows miss and are listed on signoff/pending with this page's
figures. The rows mu and mu_mc are not measured, and the stale pending row of
rin_off, which this run showed met, has been removed since.

Margins
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst corner
     - Worst figure
     - Margin
   * - gain
     - at least 14 dB
     - ff_hot
     - 16.19 dB
     - 2.19 dB
   * - nf
     - at most 5.0 dB
     - ss_hot
     - 4.90 dB
     - 0.10 dB
   * - s11
     - at most -10 dB
     - ff_hot
     - -8.66 dB
     - missed by 1.34 dB
   * - idd
     - at most 6 mA
     - ff_hot
     - 5.64 mA
     - 0.36 mA
   * - area
     - at most 20,000 um2
     - the cell
     - 17,035 um2
     - 2,965 um2
   * - gain_mc
     - at least 14 dB
     - tt, sample 37
     - 17.32 dB
     - 3.32 dB
   * - nf_mc
     - at most 5.0 dB
     - tt, sample 32
     - 4.02 dB
     - 0.98 dB
   * - s11_mc
     - at most -10 dB
     - tt, sample 35
     - -9.86 dB
     - missed by 0.14 dB, 10 of 40 samples outside
   * - idd_mc
     - at most 6 mA
     - tt, sample 5
     - 4.94 mA
     - 1.06 mA
   * - rin_off
     - at least 2 kohm
     - ss_hot
     - 4.16 kohm
     - 2.16 kohm
   * - mu, mu_mc
     - at least 1
     - not measured
     - 
     - no sp bench yet

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - Idd (mA)
     - Gain step (dB)
     - Idd with EN low (uA)
   * - tt
     - 18.14
     - 3.84
     - -10.16
     - 4.64
     - 3.98
     - 0.001
   * - tt_cold
     - 19.19
     - 3.01
     - -10.49
     - 4.21
     - 4.10
     - 0.0002
   * - tt_hot
     - 16.93
     - 4.77
     - -9.44
     - 4.91
     - 3.72
     - 0.056
   * - ss_cold
     - 18.52
     - 3.35
     - -11.63
     - 3.32
     - 4.04
     - 0.0002
   * - ss_hot
     - 16.94
     - 4.90
     - -10.07
     - 4.30
     - 3.84
     - 0.015
   * - ff_cold
     - 19.12
     - 2.94
     - -9.49
     - 5.18
     - 3.95
     - 0.0003
   * - ff_hot
     - 16.19
     - 4.82
     - -8.66
     - 5.64
     - 3.33
     - 0.25

Gain is the least value of v(OUT)/v(IN) and S11 the greatest value, both over
0.3 to 1.0 GHz. The noise figure is at 0.9 GHz. The mismatch rows ran 40
samples at tt with signoff's fixed seeds, from 4.20 to 4.94 mA, 17.32 to
18.83 dB, 3.74 to 4.02 dB and -10.50 to -9.86 dB.

The stretch rows gain_step (3.3 to 4.1 dB against 5.5 to 6.5 dB) and
s11_low_gain (-9.4 to -7.4 dB against -10 dB) are missed. The schematic gave a
step of 4.6 to 7.2 dB, and the wiring of OUT, P and Q takes the rest, as
listed under lansize:bench:gain_step on signoff/pending.

Input match
-----------

S11 misses at ff_hot, ff_cold and tt_hot, at both band edges. The wiring that
lies under the input plates gives IN 755 fF to nets other than S (324 fF of it
to VSS, 66 fF to VDD, 53 fF to OUT and 48 fF to P) in the extraction of the
run above, and 884 fF in that of the signoff run of commit 305070a, before the
tracks under the plates were taken off met2. The table gives ngspice runs of
the ac and noise benches' analyses at ff_hot on those extracted netlists, with
parts of the wiring capacitance removed or moved.

.. list-table::
   :header-rows: 1

   * - Netlist at ff_hot
     - S11 at 0.3 GHz (dB)
     - S11 at 1.0 GHz (dB)
     - NF (dB)
   * - commit 305070a, extracted
     - -9.5
     - -8.7
     - 4.86
   * - commit 305070a, IN's wiring capacitance to every net but S removed
     - -11.2
     - -11.7
     - 4.60
   * - commit 305070a, all wiring capacitance removed
     - -11.1
     - -13.0
     - 4.38
   * - commit c209f03, extracted
     - -9.4
     - -8.6
     - 4.82
   * - commit c209f03, IN's wiring capacitance to every net but S moved to S
     - -9.5
     - -12.5
     - 5.32

Moving the bottom plates' coupling from IN to S would meet S11 at 1 GHz but
costs 0.5 dB of noise figure, because the capacitance at S upsets the
cancellation, so the plate orientation is kept. At 0.3 GHz the cap-low corners
are held by the reactance of Cin, 15 plates at the generator's largest size of
30 um, and a fifth column of plates would take the cell over the area row.

Crossings
---------

The shortest benches ran once on the extracted cell at the crossings of the
specification's ranges (`make crossings` at commit 552e871, whose cell is that
of the run above). The two crossings of passives against transistors hold
every binding row and are corners of signoff/lna.toml. The other three miss
and stay in signoff/lna.crossings.toml.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Idd (mA)
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - State
   * - ss, -40 C, 1.62 V, res and cap high
     - 1.62
     - 12.56
     - -10.47
     - 7.07
     - misses gain and NF
   * - ff, 100 C, 1.62 V, res and cap low
     - 4.56
     - 14.77
     - -8.05
     - 5.21
     - misses S11 and NF
   * - ss, 100 C, 1.8 V, res and cap low
     - 5.31
     - 17.16
     - -10.42
     - 4.83
     - holds, corner ss_hot_passives_low
   * - ff, -40 C, 1.8 V, res and cap high
     - 3.97
     - 19.01
     - -10.20
     - 2.97
     - holds, corner ff_cold_passives_high
   * - ff, -40 C, 1.98 V, res and cap low
     - 6.28
     - 20.38
     - -9.16
     - 2.73
     - misses Idd and S11

At ss, -40 C and 1.62 V, VB1 needs 1.57 V, so the mirror output MP3 has 50 mV
and starves, and the supply current falls to 1.6 mA. The supply current rises
by about a fifth from 1.8 to 1.98 V at ff, -40 C, so the bias is not
independent of the supply. The cause was not isolated.

