===================
lna amplifier core
===================

Circuit
=======

The lna cell is a noise-cancelling wideband amplifier for 0.3 to 1.0 GHz. The
common-gate device M1 presents the 50 ohm input at node S. Its channel noise
appears with opposite signs at S and at its drain X. The common-source device
M2 senses S directly, and the cancelling device M3 senses X through Cc3. Both
drive OUT with the same sign for the signal, so the signal adds while the noise
of M1 cancels at OUT.

The schematic is cells/lna.spice. Every device is a kit device: nfet_01v8,
res_high_po and cap_mim_m3_1. Resistor lengths are those of the kit's
generator classes, whose values include the contact heads.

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
     - 28 fingers of 5 um, L 0.15 um
     - drain X, gate VB1, source S
     - common-gate matching device
   * - R1
     - res_high_po_2p85, L 4.88 um, 700 ohm
     - VDD to X
     - common-gate load
   * - Rb
     - res_high_po_2p85, L 4.35 um, 640 ohm
     - S to VSS
     - DC path of M1, sets the level of S
   * - M2
     - 168 fingers of 2.5 um, L 0.15 um
     - drain D2, gate S
     - common-source path
   * - M2C
     - 60 fingers of 5 um, L 0.15 um
     - drain OUT, gate VB1, source D2
     - cascode of M2
   * - RF
     - res_high_po_0p69, L 2.28 um, 1.6 kohm
     - OUT to S
     - feedback, takes a share of the match
   * - Cc3
     - one plate of 16 by 16 um, 0.52 pF
     - G3 (top plate) to X
     - coupling to the cancelling device
   * - Rg3
     - res_high_po_0p35, L 8 um, 8.9 kohm
     - VB3 to G3
     - gate bias of M3
   * - M3
     - 24 fingers of 2.5 um, L 0.15 um
     - drain OUT, gate G3
     - cancelling transconductor
   * - RL
     - res_high_po_5p73, L 1.82 um, 176 ohm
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
   * - VDD, VSS
     - 1.8 V supply and ground
   * - VB1
     - gate bias of M1 and M2C, must be held at RF ground
   * - VB3
     - gate bias of M3

Departures from the plan
------------------------

The gate of M2 is DC-coupled to S, so Cc2 is left out. This saves about
2,000 um2 of MIM and removes the reactance of Cc2 from the input match. The
level of S is then set by M1 and Rb, and the current of M2 follows from it.

M2 is cascoded by M2C, whose gate shares VB1 with M1. Without it, the Miller
capacitance of a 500 um M2 put about 1.7 pF at S in a schematic study, and S11
reached -9 dB at the band edges. With the cascode the capacitance at S is
0.62 pF at 0.5 GHz (schematic, tt; Cgg is 0.29 pF for M2 and 0.10 pF for M1), and the
gain rises because the output resistance of M2 no longer loads OUT. RF now carries a small DC current, because OUT sits
above S.

M2 and M3 use fingers of 2.5 um and M1 and M2C fingers of 5 um. Magic's
resistance extraction charges every finger the resistance of its gate poly,
and with 10 um fingers the gate resistance of M2 alone, about 49 ohm in series
with S, raised the noise figure by more than 2 dB. The transistors are written
as repeated single fingers (W per finger and m), which is the form that
extraction gives. At equal bias a 2.5 um finger carries about a quarter less
current as a single device than as one finger of a device written with nf,
so the nf form predicted currents that the extracted cell never reached.

Bias
====

For this first cell VB1 and VB3 are ports. The benches drive them from
benches/bias.inc, a stand-in for the on-chip bias that is planned. A reference
current feeds a diode-connected copy of M1 stacked on a diode-connected copy
of M2, each built from fingers of its own device, so S settles near the gate
voltage that gives M2 its reference current density at every corner. VB3 comes
from a diode-connected copy of M3. The reference currents are drawn from VDD
and are counted in idd_ma.

.. list-table::
   :header-rows: 1

   * - Reference
     - Replica
     - Density
   * - 100 uA
     - M1 copy of 2 fingers of 5 um over an M2 copy of 4 fingers of 2.5 um
     - 10 uA/um
   * - 16.67 uA
     - M3 copy of 1 finger of 2.5 um
     - 6.7 uA/um

The current of M1 is not set by the replica ratio. It is whatever S and Rb
leave, V(S)/Rb less the DC current that RF brings from OUT.

Operating point at tt
---------------------

Node voltages are from the op bench of the signoff run named under Figures,
on the extracted cell. Branch currents and transconductances are from an .op
of the schematic with the same bench bias, because the extracted netlist has
no device to probe by name.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply current, bias references included (extracted)
     - 5.04 mA
   * - V(S), V(X), V(OUT) (extracted)
     - 0.756 V, 1.097 V, 1.074 V
   * - I(M1), I(M2), I(M3) (schematic)
     - 1.00 mA, 3.53 mA, 0.50 mA
   * - gm1, gm2, gm3 (schematic)
     - 15.9 mS, 50.9 mS, 7.3 mS
   * - VB1, VB3 (schematic)
     - 1.619 V, 0.741 V

As a hand check, Rb carries V(S)/Rb = 0.758/639 = 1.19 mA in the schematic,
which is I(M1) plus the 0.19 mA that RF brings from OUT at
(1.059 - 0.758)/1600 A.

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
     - .op
     - idd_ma, and vout_v, vs_v and vx_v for the operating point
   * - ac
     - .ac from 0.3 to 1.0 GHz in 10 MHz steps
     - gain_min_db, v(OUT)/v(IN); s11_max_db, from 2 v(IN)/v(SRC) - 1; gain_900m_db
   * - noise
     - .noise and .ac at 0.9 GHz
     - nf_db
   * - off
     - .ac at 0.9 GHz with VDD, VB1 and VB3 at 0 V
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

Figures
=======

Every figure below is from one whole `signoff run signoff/lna.toml` of commit
ecc4274 on 2026-12-24, on the netlist that Magic extracted with wiring
resistance and capacitance. The run ended in SIGNOFF OPEN, with drc, lvs, pex
and lock passed and the open items listed at the end of this page. The
stand-in bias of benches/bias.inc is used throughout.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - Idd (mA)
   * - tt
     - 18.78
     - 3.78
     - -12.08
     - 5.04
   * - tt_cold
     - 19.57
     - 3.00
     - -12.09
     - 4.66
   * - tt_hot
     - 17.90
     - 4.62
     - -11.64
     - 5.35
   * - ss_cold
     - 20.14
     - 3.00
     - -12.33
     - 4.60
   * - ss_hot
     - 18.10
     - 4.65
     - -11.80
     - 5.27
   * - ff_cold
     - 18.58
     - 3.05
     - -11.20
     - 4.89
   * - ff_hot
     - 16.41
     - 4.71
     - -10.49
     - 5.49
   * - limit
     - at least 14
     - at most 5.0
     - at most -10
     - at most 6

Gain is the least value of v(OUT)/v(IN) and S11 the greatest value, both over
0.3 to 1.0 GHz. The noise figure is at 0.9 GHz. The least margins are the noise
figure at ff_hot (0.29 dB) and S11 at ff_hot (0.51 dB), where S11 is set at
1 GHz by the shunt capacitance at IN and S.

Mismatch, 40 samples at tt with signoff's fixed seeds:

.. list-table::
   :header-rows: 1

   * - Row
     - Least
     - Greatest
     - Limit
   * - gain_mc
     - 18.17 dB
     - 19.13 dB
     - at least 14 dB
   * - nf_mc
     - 3.72 dB
     - 3.98 dB
     - at most 5.0 dB
   * - s11_mc
     - -12.39 dB
     - -11.79 dB
     - at most -10 dB
   * - idd_mc
     - 4.59 mA
     - 5.36 mA
     - at most 6 mA

The replica fingers of the bench bias are separate instances, because the
kit's mismatch term scales with the device's own width and ignores an instance
m. Written as one instance with m, the replica drew a single mismatch and
spread idd_mc from 4.30 to 5.71 mA in the signoff run of commit 6b40970. For the same reason a mismatch run of the
schematic, whose transistors carry m, overstates the spread, and only the
extracted netlist, with one device a finger, gives it properly.

Extraction
----------

Extraction costs the most at ff_hot. Against the schematic with the same bias
the figures there moved as follows, in simulations of the netlist of an
earlier layout with its wiring resistors or capacitors taken out one kind at a
time:

.. list-table::
   :header-rows: 1

   * - Netlist at ff_hot
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
   * - extracted
     - 15.95
     - -9.90
     - 4.90
   * - wiring resistance removed
     - 16.64
     - -9.95
     - 4.53
   * - wiring capacitance removed
     - 17.32
     - -11.53
     - 4.49
   * - both removed
     - 17.97
     - -11.77
     - 4.14

The largest single wiring capacitances on the input were IN to VSS (the
bottom plates over the substrate, about 260 fF), S to VSS, and the couplings
of IN to OUT and VB1. The layout was reworked against these, and the sizes
were then chosen on the extracted netlist.

Area
====

The cell is 131.04 by 130.00 um, 17,035 um2 in the signoff run above, against
the area row of 20,000 um2. The MIM array takes the whole footprint, and every
device and resistor lies under it.

Open items
==========

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - mu, mu_mc
     - not measured, because the sp bench is not built yet
   * - rin_off
     - missed at every corner (0.42 to 0.56 kohm against at least 2 kohm),
       because Rb still joins S to VSS with the supply off; the enable switch
       in the return of Rb is not built yet
   * - stretch rows iip3, noise_measure, gain_step, s11_low_gain, settle,
       idd_off
     - not measured, because their benches or the parts they judge are not
       built yet
   * - bias, enable and gain step
     - VB1 and VB3 are ports driven by the bench; the replica bias, EN and GS
       come with the completed cell
   * - LEF, guard-ring check, planted faults
     - not built yet

signoff/pending lists each of these.
