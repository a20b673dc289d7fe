Sizing engine
=============

`bin/lansize size SPEC` reads a spec dict and writes the sized lna netlist,
cells/lna.spice for the default spec. The engine (lib/lansize/engine.tcl) works
from the kit tables in tables/ (README, Kit tables), so every transistor and
passive value at a bias and corner is a value that ngspice gave for the kit's
own models. No long-channel expression is used.

Equations
---------

Every figure is computed on a small-signal network of the signal path
(lib/lansize/network.tcl), solved by nodal analysis at each frequency. The
network holds Cin, Rb, R1, RF, RL, Cc3, Rg3, the 200 fF load, the open switch of
the gain step and the transistors M1, M2, M2C and M3, each with its gm, gmbs,
gds and the capacitances of the tables at its own bias. The enable switches add
their on-resistance to Rb and RF. VDD and VB3 are AC ground. VB1 is a node of
its own, held by the gate capacitance of MCB1 and the conductance of the
replica stack MB1 over MB2.

Each resistor adds a noise current of 4kT/R at the corner's temperature, and
each transistor a drain noise current of 4kT gamma gm (1 + flicker part), with
gamma and the flicker part from the tables at its bias and at the noise
frequency. The replica stack adds the noise of its conductance at the gamma of
MB1. The source is held at 290 K, as in the noise bench.

The input conductance at S is

    G_in = 1/Rb + (gm1 + gmbs1 + gds1)/(1 + gds1 R1) + (1 + A2)/RF

where A2 is the gain from S to OUT. The middle term is the common-gate input
conductance, which loses close to half of gm1 because R1 is close to 1/gds1.
The noise of M2 referred to the source is

    F2 - 1 = 4 gamma2 gm2 / (Rs G^2),  with G = gm2 + gm3 gm1 R1

and the channel noise of M1 cancels at OUT when gm3 R1 = gm2 Z_S, with Z_S the
source resistance in parallel with Rb.

The operating point is solved from the tables as well. The reference current
meets Iref RR = Vgs(MR1) with MR1 carrying the current that MP2 mirrors from
MP1, each PMOS at its own source-drain voltage. The replicas MB1 over MB2 set
VB1 and MB3 sets VB3 at the currents of MP3 and MP4. The levels of S, X, D2 and
OUT then follow from Newton steps on the current balance of those four nodes.

VB1 does not stay quiet. The swing of OUT reaches it through the gate-drain
capacitance of M2C, and that of D2 through the gate-source capacitance, against
1.5 pF of MCB1. At tt and 0.3 GHz the engine puts VB1 at 0.59 of the swing of S
(-4.6 dB), and a simulation of the first cell gave -5.1 dB, in antiphase. That
raises the gain from S to X from the 17 dB of a quiet VB1 to 20 dB. A network
with VB1 at AC ground read the gain of the first cell about 1 dB low at tt, and
S11 at 0.9 GHz 3 to 5 dB high.

Procedure
---------

The engine follows the six steps of the plan. Its choices are written at the
top of lib/lansize/engine.tcl. The densities, headroom and shares of the match
are those of the first cell, as solved by the engine at tt.

1. Each device of the signal path takes L = 0.15 um, the tabulated length with
   the greatest fT, at a chosen gm/Id: 15.6 1/V for M1, 17.1 for M2 (lvt), 14.0
   for the cascode M2C and 12.6 for M3.
2. S lies at the gate-source voltage of M2 at its density. X lies 0.49 V above S
   and OUT 0.55 V above D2, which keeps M1, M2C and M3 in saturation at ss_hot.
   M1 carries 0.37 of the source conductance through the middle term of G_in,
   and R1 carries the current of M1 from VDD to X.
3. The count of M2 is the least, in steps of 8 fingers, whose noise figure at
   the hot corners, with the wiring allowance, is at most the NF row less a
   margin of 0.05 dB. The count is bracketed by doubling and then halved. M3
   keeps the ratio to M2 that gives the least noise figure at 128 fingers of M2,
   and is searched again at the count found. Because the minimum over M3 is
   flat, the least count within 0.03 dB of it is taken.
4. RF takes 0.29 of the source conductance through (1 + A2)/RF, with A2 from
   the network, refined four times with RL. RL carries the currents of M2, M3
   and RF at the level of OUT, and Rb those of M1 and RF at the level of S. The
   enable switches take at most 2.5 percent of Rb and 4 percent of RF.
5. Cin is the least count of 30 um plates whose S11 at the band's low edge, at
   the corners with the least capacitance, is 1 dB under the S11 row. Where
   that count breaks the area row, the most plates that fit are taken, provided
   they still meet the row itself. Cc3 is one 16 um plate, and Rg3 puts the
   corner of the coupling 8.8 times under the band's low edge.
6. The replica current that gives VB1 sets the count of MP3 at a reference of
   52 uA. RR is then set so that the rounded count still gives that current,
   and MP4 feeds MB3 at the density of M3.

The gain step, start-up, enable logic and decoupling devices are not sized by
the engine, and keep the sizes of the cell as first drawn. Resistor lengths are
rounded to 0.1 um.

The noise figure and gain are judged with allowances for the wiring of the
drawn cell: 0.88 dB is added to the noise figure and 3.5 dB taken from the
gain. These are the differences between the extracted and the schematic figures
of the first cell at its worst corners (signoff run of commit c209f03, NF 4.90
against 4.02 dB at ss_hot, gain 18.14 against 21.61 dB at tt). S11 is judged at
schematic level, because its loss in the drawn cell comes from the wiring
capacitance at IN, which the network does not hold (lna:spec:s11). The supply
current is held 0.2 mA under the row.

A spec that cannot be met stops the engine with the row that fails and the best
figure reached, and no netlist is written. With a current cap of 1 mA, for
example, the first count of M2 that can be sized already draws 4.7 mA at the
hot corners, with a noise figure of 5.40 dB.

Results
-------

The default spec gives the cell below, with 168 fingers of M2 and 12 of M3
against the 176 and 12 of the first cell, and the input plates held at 15 by
the area row.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Device
     - Size
   * - M1
     - 20 x 5 um
     - R1
     - 2p85, L 6.9 um
   * - M2 (lvt)
     - 168 x 2.5 um
     - Rb
     - 2p85, L 5.1 um
   * - M2C
     - 57 x 5 um
     - RF
     - 0p69, L 4.4 um
   * - M3
     - 12 x 2.5 um
     - RL
     - 5p73, L 1.7 um
   * - Cin
     - 15 plates of 30 um
     - RR
     - 0p35, L 12 um
   * - MSB, MSF
     - 9 and 4 x 5 um
     - MP3, MP4
     - 5 and 2 x 5 um

Each cell of the table below gives the engine's prediction, the schematic
simulation of the same netlist (`signoff sim signoff/lna.toml BENCH --corner
CORNER --schematic`) and the extracted cell (`signoff run signoff/lna.toml` in
the CI run of a clean clone), all on commit 294cc57. Gain is the least over the
band, S11 the greatest, and NF is taken at 0.9 GHz. The predictions are at
schematic level, without the allowances.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - Idd (mA)
   * - tt
     - 21.79 / 21.85 / 18.20
     - 3.12 / 3.13 / 3.86
     - -12.49 / -12.56 / -10.23
     - 4.625 / 4.616 / 4.630
   * - tt_cold
     - 23.01 / 23.12 / 19.26
     - 2.45 / 2.43 / 3.03
     - -11.98 / -12.08 / -10.43
     - 4.122 / 4.170 / 4.197
   * - tt_hot
     - 20.36 / 20.42 / 17.00
     - 3.96 / 3.94 / 4.80
     - -12.14 / -12.17 / -9.54
     - 4.846 / 4.897 / 4.900
   * - ss_cold
     - 23.22 / 23.55 / 18.54
     - 2.82 / 2.74 / 3.38
     - -13.37 / -13.21 / -11.77
     - 3.207 / 3.325 / 3.304
   * - ss_hot
     - 21.18 / 21.30 / 16.97
     - 4.03 / 4.02 / 4.93
     - -13.31 / -13.41 / -10.18
     - 4.266 / 4.299 / 4.285
   * - ff_cold
     - 21.62 / 21.71 / 19.18
     - 2.36 / 2.36 / 2.96
     - -10.84 / -10.97 / -9.47
     - 5.132 / 5.136 / 5.173
   * - ff_hot
     - 18.83 / 18.88 / 16.25
     - 4.02 / 4.04 / 4.85
     - -10.96 / -11.03 / -8.70
     - 5.676 / 5.628 / 5.605

With the allowances, the predicted noise figure lies within 0.32 dB of the
extracted cell at every corner (4.91 against 4.93 dB at ss_hot, the worst), and
the predicted gain within 1 dB at every corner but ss_cold, where it is 1.18 dB
high (19.72 against 18.54 dB). The gain allowance is one figure for every
corner, while the drawn cell loses from 2.6 dB (ff_hot) to 5.0 dB (ss_cold) of
the schematic gain, so a single allowance cannot hold 1 dB everywhere. The extracted S11
misses the row at tt_hot, ff_cold and ff_hot, as for the first cell.

At tt the engine lies within 0.1 dB of the schematic on gain, NF and S11 and
within 0.3 percent on the supply current. Its largest departure is at ss_cold,
where MP3 is left 0.15 V and the PMOS table is interpolated between 0.1 and
0.2 V. The tests hold the tt figures to 1 dB on gain and NF, 1.5 dB on S11 at
0.3 GHz and 10 percent on the supply current (tests/engine.test).

Common-gate floor and the cost of RF
------------------------------------

Without cancellation, a common-gate stage with gm1 = 1/Rs has F = 1 + gamma1,
with gamma1 and its flicker part taken at the bias of M1. At the hot corners
that floor is 4.15 dB (tt_hot), 4.34 dB (ss_hot) and 3.92 dB (ff_hot), against
a cancelled figure of 3.96, 4.03 and 4.02 dB. Cancellation therefore buys only
0.2 to 0.3 dB at tt_hot and ss_hot, and at ff_hot the cell lies 0.1 dB above the
floor. The residue is mostly the noise of M2, at a gamma near 1.8, which takes
60 percent of the excess noise factor at tt. Rb, R1, RL, RF and Rg3 together
take a quarter, the uncancelled part of M1 8 percent and M3 6 percent.

RF costs 0.08 dB of noise figure through its own noise and 0.43 dB of gain
through its load on OUT, at tt. It carries 0.28 of the input conductance, which
M1 would otherwise have to carry with more current. The noise cost is
held against a second simulation in tests/engine.test, in which RF is an ideal
resistor of the same value, with and without its noise.

Planted faults
--------------

The engine predicts each planted fault on the schematic network before the
fault is built. Halving RF leaves the gain 0.35 dB lower and moves S11 at
0.3 GHz at ff_cold from -10.84 to -9.73 dB, so with the wiring allowance the
gain row still holds (15.0 dB at ff_hot) and only the S11 row can fail, as the
plan expects. A quarter of M1 drops the current of M1, the level of S and with
it the current of M2, so the noise figure rises to 6.47 dB at ss_hot, the gain
falls by 3.6 dB and S11 reaches -8.32 dB. This differs from the plan, which
expected the noise figure to fall slightly with M1 alone changed. At tt_cold
and ss_cold the faulted cell leaves the tables, and it is not predicted there.
The lvs, drc and guard-ring faults are not predicted by the equations.

Other specs
-----------

The layout generator takes every size from the netlist. Two netlists with other
counts and lengths (tests/cases/lna_smaller.spice with 12 plates and
tests/cases/lna_larger.spice with 19) were drawn by layout/lna.tcl and passed
`signoff run signoff/lna.toml --only drc,lvs` in this session, with no change to
the generator. The smaller one keeps the 4 by 4 grid of plates (17,035 um2), and
the larger one needs five columns (21,333 um2), which breaks the area row. The
engine's area estimate is the grid of 30 um plates of the kit's generator,
31.86 by 30.40 um each with 1.2 um between them and a 4.8 um bus under them,
and it is held to 5 percent of the drawn cell in tests/engine.test.
