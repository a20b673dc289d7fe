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
its own, held by the decoupling plate CB1 and the conductance of the replica
stack MB1 over MB2. Cin, Cc3 and CB1 are taken from the MIM tables of the kit at
each corner.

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
the 1.82 pF of CB1 at tt. At tt and 0.3 GHz the engine's network puts VB1 at
0.63 of the swing of S (-4.1 dB) and the gain from S to X at 19.9 dB for the
cell of commit 7e98712, against 0.48 (-6.4 dB) and 19.4 dB for that of commit
24da5a3. With the 1.45 pF of
the nfet decoupling of the first cell, the engine gave 0.59 (-4.6 dB), a
simulation of that cell gave -5.1 dB in antiphase, and the gain from S to X rose
from the 17 dB of a quiet VB1 to 20 dB. A network with VB1 at AC ground read the
gain of the first cell about 1 dB low at tt, and S11 at 0.9 GHz 3 to 5 dB high.

Procedure
---------

The engine follows the six steps of the plan. Its choices are written at the
top of lib/lansize/engine.tcl. The densities and headroom are those of the
first cell, as solved by the engine at tt. The shares of the match were those
of the first cell, 0.37 for M1 and 0.29 for RF, up to commit 3b67efa, and are
0.40 and 0.33 since commit 7e98712.

1. Each device of the signal path takes L = 0.15 um, the tabulated length with
   the greatest fT, at a chosen gm/Id: 15.6 1/V for M1 (lvt), 17.1 for M2
   (lvt), 14.0 for the cascode M2C and 12.6 for M3. M1 and its replica MB1 are
   nfet_01v8_lvt since commit 7e98712. The lower threshold lowers
   VB1 = V(S) + VGS1 by about 0.1 V, which leaves the mirror output MP3 that
   feeds VB1 more headroom at 1.62 V (*lna cell*, section Supply).
2. S lies at the gate-source voltage of M2 at its density. X lies 0.49 V above S
   and OUT 0.55 V above D2, which keeps M1, M2C and M3 in saturation at ss_hot.
   M1 carries 0.40 of the source conductance through the middle term of G_in,
   and R1 carries the current of M1 from VDD to X. The count of M1 is rounded
   to an even number, because the layout ends the rows of M1 on its drain
   strips only for an even count. An odd count of 15 fingers, tried once, put
   a 1.2 um met2 strap 0.16 um from a wide met2 bar of M1, which broke the
   kit's wide-metal spacing rule (met2.3b, m2.3ab).
3. The count of M2 is the least, in steps of 8 fingers, whose noise figure at
   the hot corners, with the wiring allowance, is at most the NF row less a
   margin of 0.3 dB. The count is bracketed by doubling and then halved. M3
   keeps the ratio to M2 that gives the least noise figure at 128 fingers of M2,
   and is searched again at the count found. Because the minimum over M3 is
   flat, the least count within 0.03 dB of it is taken.
4. RF takes 0.33 of the source conductance through (1 + A2)/RF, with A2 from
   the network, refined four times with RL. RL carries the currents of M2, M3
   and RF at the level of OUT, and Rb those of M1 and RF at the level of S. The
   enable switches take at most 2.5 percent of Rb and 4 percent of RF.
5. Cin is built of stacked positions, each a 30 um cap_mim_m3_1 plate from S
   to IN with a cap_mim_m3_2 plate from IN to S over it, so the plates are
   counted in pairs. The count is the least whose S11 at the band's low edge,
   at the corners with the least capacitance, is 1 dB under the S11 row. Where
   that count breaks the area row, the most plates that fit are taken, provided
   they still meet the row itself. Cc3 is one 16 um cap_mim_m3_2 plate, and Rg3
   puts the corner of the coupling 8.8 times under the band's low edge.
6. The replica current that gives VB1 sets the count of MP3 at a reference of
   52 uA. RR is then set so that the rounded count still gives that current,
   and MP4 feeds MB3 at the density of M3.

The gain step, start-up and enable logic are not sized by the engine, and keep
the sizes of the cell as first drawn. VB1 and VB3 are decoupled to VSS by
cap_mim_m3_2 plates of 30 um (CB1) and 18 um (CB3). Resistor lengths are
rounded to 0.1 um.

A spec that cannot be met stops the engine with the row that fails and the best
figure reached, and no netlist is written. With a current cap of 1 mA, for
example, the engine stops at 128 fingers of M2, which already draw 4.50 mA at
the hot corners with a noise figure of 5.28 dB, against the 4.70 dB that the
row less the margin allows (`bin/lansize size` on commit 7e98712, with
idd_max set to 1e-3 in a copy of specs/lna.tcl).

Wiring allowances
-----------------

The network holds no wiring, so the noise figure and gain of a design are
judged with fixed allowances for the wiring of the drawn cell, and the search
keeps margins under the rows. The values are among the choices at the top of
lib/lansize/engine.tcl. The allowances come from the cell of commit 24da5a3,
run at every corner on its schematic with the engine's junction parameters
(`signoff sim signoff/lna.toml noise ac --corner CORNER --samples 0
--schematic`) and on its extracted netlist (the same without `--schematic`,
whose figures equal those of the whole signoff run of that commit). They were
not taken again for the cell of commit 7e98712. Against the engine's own
schematic figures, that cell adds 0.40 to 0.55 dB of noise figure and loses
1.55 to 3.18 dB of gain after extraction (Predictions against the extracted
cell).

.. list-table::
   :header-rows: 1

   * - Choice
     - Value
     - Reason
   * - nf_allowance
     - 0.63 dB
     - The largest noise figure added by extraction, at ss_hot (4.07 dB on
       the schematic, 4.70 dB extracted). The other corners add 0.44 to
       0.60 dB.
   * - gain_allowance
     - 2.7 dB
     - The gain lost at ss_hot (20.57 to 17.91 dB), the hot corner that
       loses most. ss_cold loses 3.07 dB but keeps 5.5 dB over the gain row,
       so it does not set the allowance.
   * - nf_margin
     - 0.3 dB
     - Kept under the nf row, so that the extracted cell holds its noise
       figure with margin (4.70 dB against 5 dB at ss_hot at commit 24da5a3,
       4.60 dB at ff_hot at commit 7e98712). For the cell of commit 24da5a3,
       with the allowance of 0.63 dB and the former margin of 0.05 dB, the
       search for the least current took M2 down to 144 fingers, with RL of
       2.1 um and 11 fingers of M3, and the margin kept its 168 fingers.
   * - idd_margin
     - 0.2 mA
     - Kept under the idd row, so a design draws at most 5.80 mA.
   * - s11_margin
     - 1 dB
     - S11 at the band's low edge under the S11 row, at the corners with the
       least capacitance (step 5).
   * - device_height
     - 82.9 um
     - Height of the device region of the drawn cell, its 149.67 um less the
       66.8 um of the plate block (Other specs).

With these values `bin/lansize size specs/lna.tcl` writes exactly the
cells/lna.spice of commit 7e98712. It was run on a clean export of that commit
and wrote an identical netlist, and test engine-1.2 compares the two on every
test run.

Before commit 24da5a3 the allowances were 0.88 dB and 3.5 dB, the differences
between the extracted and schematic figures of the first cell at its worst
corners (signoff run of commit c209f03, NF 4.90 against 4.02 dB at ss_hot, gain
18.14 against 21.61 dB at tt), with a margin of 0.05 dB.

S11 is judged at schematic level, without the wiring at IN and S, which the
network does not hold. The plan asks the engine to take its wiring from the
drawn cell rather than from fixed allowances (*lansize architecture*, section
Revision of the cell after extraction, rule 4). The engine does not do so yet,
and the allowances above stand in for it.

Junctions
---------

Every transistor line of the netlist carries the area and perimeter of its
source and drain (as, ad, ps, pd), so that a schematic simulation loads S, X,
D2 and OUT with the junctions of the drawn fingers. Without them the kit's
models see no junction at all.

The values follow the strips that the kit's MOS generator draws for the finger
width W. A contacted strip reaches 0.29 um past the gate (0.145 um to the
contact's centre, half of the 0.17 um contact and the 0.06 um diffusion
surround), and an inner strip, shared by two fingers, is 0.29 um long as well.
Fingers shorter than 0.19 um (the generator's least effective length of
0.185 um, on the 5 nm grid) are set on the pitch of a 0.19 um finger, so at
L = 0.15 um an inner strip is 0.33 um and an end strip 0.31 um. A single finger
is drawn without that stretch. Each strip counts W times its length as area and
its whole outline, 2 (W + length), as perimeter, which is how Magic extracts it.
Widths under 0.29 um, where the generator draws a dogbone, are refused.

A line with m = N is taken as one row of N fingers, with the source on the even
strips and the drain on the odd ones, so for an even N both end strips are
source and the drain holds inner strips only. The totals are divided by N,
because the simulator multiplies the instance by m. The engine does not know how
the layout folds a device into rows, nor which net it puts on the end strips.
Each further row adds two end strips.

The table below compares the engine's totals with the sums over the extracted
fingers of each device, drain then source, in um2 and um. The extraction is that
of the layout and netlist of commit 51f0ca4, whose transistors were those of
the netlist of commit 24da5a3 but for the nfet decoupling, with the engine's
parameters added to the netlist (`make layout`, then `signoff run
signoff/lna.toml --only drc,lvs,pex`). The revised layout with stacked plates
did not build at the time. M1 was then a regular nfet_01v8 of 20 fingers. The
comparison has not been repeated on the netlist of commit 7e98712.

.. list-table::
   :header-rows: 1

   * - Device
     - Engine, drain
     - Magic, drain
     - Engine, source
     - Magic, source
     - Drawn
   * - M2
     - 69.30 / 475.44
     - 69.30 / 475.44
     - 70.02 / 481.02
     - 72.20 / 497.76
     - 4 rows of 42
   * - M2C
     - 47.75 / 309.10
     - 49.20 / 319.68
     - 47.75 / 309.10
     - 49.20 / 319.68
     - 3 rows of 19
   * - M3
     - 4.95 / 33.96
     - 6.40 / 45.12
     - 5.67 / 39.54
     - 6.40 / 45.12
     - 4 rows of 3
   * - M1
     - 16.50 / 106.60
     - 19.40 / 127.76
     - 17.95 / 117.18
     - 16.50 / 106.60
     - 2 rows of 10, X on the end strips

At M2 the drain (D2) agrees exactly, and the source takes the six end strips of
the three further rows, 3 percent more area. M2C and M3 differ by the end
strips of their rows in the same way, as does the source of MSF. M1, MST, MR2, MP1, MP2, MP4, MB1 and MB2
are drawn with the drain on the end strips, so their drain and source values
are exchanged against the engine's, and at M1 this puts 2.9 um2 more on X than
the engine does. Every single-finger device and MSB, MP3 and MB3 agree exactly.
Where both terminals are one net (MCS), Magic gives each finger half of its
strip and no source, so its sum is about half of the drawn area. The junctions
of MCS lie between P and its own well, which is also P, and carry no signal.

At tt and 27 C a schematic simulation of the netlist of commit 24da5a3 (the
tt deck of tests/engine.test) gave a least gain of 21.32 dB with the junctions
and 21.70 dB without, against 21.58 dB predicted, and a noise figure of 3.16 dB
against 3.14 dB. The network holds no junction capacitance, because the kit
tables were made without junction parameters.

LVS passes with the parameters present (54 devices and 6 ports match in the run
above). The netlists that signoff hands to netgen hold no junction parameters,
so netgen does not compare them, and the layout generator ignores them.

Results
-------

The default spec gives the cell below, that of commit 7e98712, with 184 fingers
of M2 and 14 of M3 against the 168 and 12 of commit 24da5a3 and the 176 and 12
of the first cell. The input takes 16 plates in 8 stacked positions, the most
that the area row allows, because 18 plates take a third row of positions
(23,758 um2 estimated). No count within the area row holds S11 at 0.3 GHz 1 dB
under the row at ff_cold, so the engine takes the most plates that fit
(step 5). They give -10.19 dB at ff_cold and -12.08 dB at ff_hot on the
engine's network, and 14 plates give -9.48 dB at ff_cold (the engine's network
on commit 7e98712). For the cell of commit 24da5a3 the same 16 plates held
-11.29 dB, 1 dB under the row.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Device
     - Size
   * - M1 (lvt)
     - 16 x 5 um
     - R1
     - 2p85, L 5.8 um
   * - M2 (lvt)
     - 184 x 2.5 um
     - Rb
     - 2p85, L 4.6 um
   * - M2C
     - 62 x 5 um
     - RF
     - 0p69, L 4.2 um
   * - M3
     - 14 x 2.5 um
     - RL
     - 5p73, L 1.9 um
   * - Cin
     - 8 pairs of 30 um plates
     - RR
     - 0p35, L 13 um
   * - Cc3
     - one 16 um plate
     - Rg3
     - 0p35, L 8 um
   * - MSB, MSF
     - 10 and 4 x 5 um
     - MP3, MP4
     - 6 and 2 x 5 um

Predictions against the extracted cell
--------------------------------------

The tables set the engine's figures for the cell of commit 7e98712
(`bin/lansize size specs/lna.tcl` on that commit, gain and NF with the
allowances, the columns gain_ext and nf_ext of its report) beside the extracted
cell in run R-supply, the whole `signoff run signoff/lna.toml` of commit
12cf21b, whose cell is that of commit 7e98712 (*lna cell*, Figures). The
supply current is the op bench's. Each difference is the extracted figure less
the prediction. Gain is the least over the band, S11 the greatest, and NF is
taken at 0.9 GHz. The engine does not predict the three corners that the
configuration adds to its seven, ss_hot_passives_low, ff_cold_passives_high and
ff_hot_low_supply. The last is the worst corner of the run for gain and noise
figure, with 16.75 dB and 4.89 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, engine (dB)
     - Gain, extracted (dB)
     - Difference
     - NF, engine (dB)
     - NF, extracted (dB)
     - Difference
   * - tt
     - 19.91
     - 20.10
     - +0.19
     - 3.74
     - 3.57
     - -0.17
   * - tt_cold
     - 21.49
     - 21.42
     - -0.07
     - 2.99
     - 2.76
     - -0.23
   * - tt_hot
     - 18.49
     - 18.71
     - +0.22
     - 4.55
     - 4.47
     - -0.08
   * - ss_cold
     - 21.63
     - 21.16
     - -0.47
     - 3.10
     - 2.88
     - -0.22
   * - ss_hot
     - 18.91
     - 18.81
     - -0.10
     - 4.61
     - 4.52
     - -0.09
   * - ff_cold
     - 19.86
     - 21.01
     - +1.15
     - 3.03
     - 2.81
     - -0.22
   * - ff_hot
     - 17.15
     - 17.83
     - +0.68
     - 4.68
     - 4.60
     - -0.08

.. list-table::
   :header-rows: 1

   * - Corner
     - S11, engine (dB)
     - S11, extracted (dB)
     - Difference
     - Idd, engine (mA)
     - Idd, extracted (mA)
     - Difference
   * - tt
     - -12.86
     - -14.09
     - -1.23
     - 4.800
     - 4.765
     - -0.035
   * - tt_cold
     - -11.54
     - -13.02
     - -1.48
     - 4.432
     - 4.396
     - -0.036
   * - tt_hot
     - -13.19
     - -12.92
     - +0.27
     - 5.126
     - 4.990
     - -0.136
   * - ss_cold
     - -13.33
     - -15.14
     - -1.81
     - 3.771
     - 3.746
     - -0.025
   * - ss_hot
     - -13.88
     - -11.62
     - +2.26
     - 4.499
     - 4.464
     - -0.035
   * - ff_cold
     - -10.19
     - -11.43
     - -1.24
     - 5.193
     - 5.090
     - -0.103
   * - ff_hot
     - -12.08
     - -12.64
     - -0.56
     - 5.786
     - 5.556
     - -0.230

The engine reads the extracted noise figure 0.08 to 0.23 dB high at every corner
that it predicts. The extracted cell adds 0.40 to 0.55 dB to the engine's
schematic figure, less than the allowance of 0.63 dB, which was taken from
ss_hot of commit 24da5a3. The gain lies within 0.5 dB at five corners, and is
read 0.68 dB low at ff_hot and 1.15 dB low at ff_cold, because one allowance of
2.7 dB stands for a loss against the engine's schematic figure that runs from
1.55 dB (ff_cold) to 3.18 dB (ss_cold). S11 is off by more than 1 dB at five
corners, and in both directions. At ss_hot the extracted cell is 2.26 dB worse
than predicted, as at commit 24da5a3 (2.54 dB), and at tt, tt_cold, ss_cold and
ff_cold it is 1.23 to 1.81 dB better. The network holds neither the wiring nor
the junctions at IN and S, and the causes at each corner were not isolated. The
supply current is predicted 0.025 to 0.230 mA high at every corner.

For the cell of commit 24da5a3 the same comparison (the engine on that commit
and the whole signoff run of that commit) gave the gain within 1 dB and the
noise figure within 0.3 dB at every corner, S11 optimistic by 1.31 dB at tt_hot
and 2.54 dB at ss_hot, and the supply current 0.07 to 0.26 mA high at every
corner but ss_cold. Against the schematic simulation of that netlist
(`signoff sim signoff/lna.toml noise ac --corner CORNER --samples 0
--schematic`, with the engine's junction parameters), the engine's schematic
figures lay 0.12 to 0.36 dB higher in gain at every corner but ff_cold
(0.13 dB lower), within 0.06 dB in noise figure and 0.06 to 0.36 dB worse in
S11. The network holds no junction capacitance (Junctions). No schematic run
of the netlist of commit 7e98712 is tabled here.

The first sized cell, of commit 294cc57, had 15 single plates, Rb of 5.1 um and
RF of 4.4 um, no junction parameters and the allowances of 0.88 and 3.5 dB. Its
comparison follows and has not been run again. Each cell of the table gives the
engine's prediction at schematic level without the allowances, the schematic
simulation of the same netlist (`signoff sim signoff/lna.toml BENCH --corner
CORNER --schematic`) and the extracted cell (`signoff run signoff/lna.toml` in
the CI run of a clean clone), all on commit 294cc57.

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

With its allowances, the predicted noise figure of that cell lay within 0.32 dB
of the extracted cell at every corner (4.91 against 4.93 dB at ss_hot, the
worst), and the predicted gain within 1 dB at every corner but ss_cold, where
it was 1.18 dB high (19.72 against 18.54 dB). That drawn cell lost from 2.6 dB
(ff_hot) to 5.0 dB (ss_cold) of the schematic gain, and its extracted S11
missed the row at tt_hot, ff_cold and ff_hot. At tt the engine lay within
0.1 dB of that schematic on gain, NF and S11 and within 0.3 percent on the
supply current. Its largest departure was at ss_cold, where MP3 is left 0.15 V
and the PMOS table is interpolated between 0.1 and 0.2 V.

The tests hold the engine's tt figures against a schematic simulation of its own
netlist to 1 dB on gain and NF, 1.5 dB on S11 at 0.3 GHz and 10 percent on the
supply current (tests/engine.test).

Common-gate floor and the cost of RF
------------------------------------

Without cancellation, a common-gate stage with gm1 = 1/Rs has F = 1 + gamma1,
with gamma1 and its flicker part taken at the bias of M1. The figures of this
paragraph were computed for the netlist of commit 294cc57. At the hot corners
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

For the cell of commit 24da5a3, `bin/lansize size specs/lna.tcl` gave floors of
4.15, 4.35 and 3.92 dB against cancelled figures of 3.97, 4.04 and 4.04 dB, and
RF cost 0.08 dB of noise figure and 0.44 dB of gain at a share of 0.28.
Cancellation bought 0.18 dB at tt_hot and 0.31 dB at ss_hot, and at ff_hot that
cell lay 0.12 dB above the floor. The shares of the excess noise factor were not
computed again.

For the cell of commit 7e98712, with its lvt M1, `bin/lansize size
specs/lna.tcl` gives floors of 4.41, 4.51 and 4.24 dB against cancelled
figures of 3.92, 3.98 and 4.05 dB, and RF costs 0.08 dB of noise figure and
0.46 dB of gain at a share of 0.32. Cancellation buys 0.49 dB at tt_hot,
0.53 dB at ss_hot and 0.19 dB at ff_hot, so the cell now lies under the floor
at all three hot corners. The floors lie 0.16 to 0.32 dB above those of commit
24da5a3, because gamma1 with its flicker part is greater at the bias of the
lvt M1 (F - 1 of 1.76 against 1.60 at tt_hot). The shares of the excess noise
factor were not computed for this cell.

Planted faults
--------------

The engine predicts each planted fault on the schematic network before the
fault is built. rf_halved draws RF at 1.54 um in place of 4.2 um, which is half
its resistance at tt (1.25 against 2.50 kohm), and cg_quarter gives M1 4 of its
16 fingers. The figures below are those of `bin/lansize size specs/lna.tcl` on
commit 7e98712, each the worst over the corners.

.. list-table::
   :header-rows: 1

   * - Fault
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
   * - none
     - 19.85 (ff_hot)
     - 4.05 (ff_hot)
     - -10.19 (ff_cold)
   * - rf_halved
     - 19.19 (ff_hot)
     - 4.14 (ff_hot)
     - -8.97 (ff_cold)
   * - cg_quarter
     - 15.68 (ff_hot)
     - 6.50 (ss_hot)
     - -7.94 (ss_hot)

Halving RF leaves the gain 0.66 dB lower at ff_hot, which is 16.49 dB with the
wiring allowance, so the gain row holds. S11 at ff_cold rises from -10.19 to
-8.97 dB, which fails the S11 row on the schematic network. A quarter of M1
drops the current of M1, the level of S and with it the current of M2, so the
noise figure rises to 6.50 dB at ss_hot, the gain falls by 4.2 dB and S11
reaches -7.94 dB. This differs from the plan, which expected the noise figure to
fall slightly with M1 alone changed. At ss_cold the faulted cell leaves the
tables, and it is not predicted there. The lvs, drc and guard-ring faults are
not predicted by the equations.

Each fault is a patch in tests/faults, and signoff/lna.toml holds an entry for
each pair of fault and row. signoff applies the patch to a copy of the
project, draws the layout again with `make -B layout`, extracts it and runs the
row at the ten corners. In run R-faults, the whole `signoff run
signoff/lna.toml` of commit 9fd7711, the faults check caught six of its eight
entries. rf_halved failed neither of its rows, and both entries stay open on
signoff/pending. The table gives the worst corner of each faulted row beside
the engine's prediction and the unfaulted cell of the same run.

.. list-table::
   :header-rows: 1

   * - Entry
     - Row
     - Engine, schematic
     - Faulted, extracted
     - Unfaulted, extracted
     - Caught
   * - rf_halved_gain
     - gain at least 14 dB
     - 19.19 dB at ff_hot (16.49 with the allowance)
     - 16.58 dB at ff_hot_low_supply, 17.59 at ff_hot
     - 16.75 dB at ff_hot_low_supply, 17.83 at ff_hot
     - no
   * - rf_halved_s11
     - S11 at most -10 dB
     - -8.97 dB at ff_cold
     - -10.42 dB at ff_cold
     - -11.43 dB at ff_cold
     - no
   * - cg_quarter_nf
     - NF at most 5.0 dB
     - 6.50 dB at ss_hot
     - 7.13 dB at ss_hot
     - 4.89 dB at ff_hot_low_supply, 4.52 at ss_hot
     - yes
   * - cg_quarter_s11
     - S11 at most -10 dB
     - -7.94 dB at ss_hot
     - -6.30 dB at ss_hot
     - -11.43 dB at ff_cold, -11.62 at ss_hot
     - yes
   * - out_in_short
     - lvs
     -
     - the ports IN and OUT are shorted
     - clean
     - yes
   * - cap_gate_spacing
     - drc
     -
     - capm.2b_a (KLayout, 4 places) and capm.11 (Magic, 6 places)
     - clean
     - yes
   * - guard_ring
     - `make guard`
     -
     - no ptap under li and met1
     - pass
     - yes

The other faulted figures of the two spec faults were taken from their runs'
folders. With M1 at a quarter, the faulted cell also misses the gain row at
five corners, the least being 12.23 dB at ff_hot_low_supply, and its noise
figure exceeds 5.0 dB at nine of the ten corners.

To separate the engine from the wiring, `signoff sim signoff/lna.toml ac noise
--schematic --samples 0` was run on three copies of commit 9fd7711, unfaulted
and with each patch applied. The schematic simulation agrees with the engine
where the extracted cell does not. With RF halved the engine and the schematic
both put S11 at ff_cold over the row (-8.97 and -9.02 dB). The extracted cell
starts 1.24 dB under the schematic there and ends at -10.42 dB, inside it. With
M1 at a quarter the schematic gives 6.50 dB of noise figure and -7.72 dB of S11
at ss_hot, and 15.40 dB of gain at ff_hot.

The changes that halving RF makes are compared below at the engine's corners,
in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, engine
     - Gain, schematic
     - Gain, extracted
     - S11, engine
     - S11, schematic
     - S11, extracted
   * - tt
     - -0.35
     - -0.20
     - -0.09
     - +0.98
     - +1.13
     - +0.49
   * - tt_cold
     - -0.64
     - -0.33
     - -0.06
     - +1.56
     - +1.54
     - +1.36
   * - tt_hot
     - -0.25
     - -0.21
     - -0.12
     - -0.21
     - -0.27
     - -2.18
   * - ss_cold
     - -0.12
     - -0.06
     - +0.04
     - +1.64
     - +1.77
     - +1.37
   * - ss_hot
     - -0.16
     - -0.16
     - -0.08
     - -1.16
     - -1.15
     - -2.98
   * - ff_cold
     - -0.92
     - -0.96
     - -0.26
     - +1.22
     - +1.17
     - +1.01
   * - ff_hot
     - -0.66
     - -0.40
     - -0.24
     - -0.02
     - -0.08
     - -0.72

The S11 changes of the engine lie within 0.15 dB of the schematic's at every
corner and share their sense. The engine's gain changes have the schematic's
sense and are 1.0 to 2.0 times as large. On the extracted cell the gain moves
by 0.26 dB or less at every corner, and the S11 changes share the engine's
sense. Between the schematic and the extracted cell the unfaulted gain falls
by 1.7 to 2.9 dB at the ten corners, and the faulted change of gain shrinks
with it. Halving RF raises S11 at the cold corners and tt, and lowers it at the
hot corners.

The gain row keeps 2.75 dB at its worst corner and halving RF takes 0.17 dB
of it, so only a cell within 0.17 dB of the row would fail. S11 keeps 1.43 dB at
ff_cold and the fault takes 1.01 dB. Neither entry can fail without a cell
moved toward its limit, which is not done, so lna:faults:rf_halved_gain and
lna:faults:rf_halved_s11 stay on signoff/pending with these figures.

Other specs
-----------

The layout generator takes every size from the netlist. Two netlists with other
counts and lengths, tests/cases/lna_smaller.spice with 12 input plates and
tests/cases/lna_larger.spice with 20, both in stacked pairs with plate
decoupling, were drawn by layout/lna.tcl with no change to the generator. Their
outlines as Magic's log printed them are held in tests engine-2.7 and
engine-2.8. DRC and LVS of these two layouts were not recorded. In their
earlier form, with 12 and 19 single plates and nfet decoupling (commit
514468b), both passed `signoff run signoff/lna.toml --only drc,lvs`.

The engine's area estimate puts the stacked positions in four columns of slots
of 31.86 by 30.40 um, with 1.2 um between them and a 4.8 um bus over them, and
the devices in a region 82.9 um high north of the plates, across the full
width. The table compares the estimate with the drawn cells, whose outlines are
those that Magic prints when it draws them (width 131.04 um in each case). The
row of cells/lna.spice is the layout of commit 7e98712.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Input plates
     - Estimate
     - Drawn
     - Difference
   * - cells/lna.spice
     - 16, 2 rows of positions
     - 131.04 x 149.70 um, 19,617 um2
     - 131.04 x 149.67 um, 19,613 um2
     - +0.02 percent
   * - tests/cases/lna_smaller.spice
     - 12, 2 rows
     - 131.04 x 149.70 um, 19,617 um2
     - 131.04 x 149.67 um, 19,613 um2
     - +0.02 percent
   * - tests/cases/lna_larger.spice
     - 20, 3 rows
     - 131.04 x 181.30 um, 23,758 um2
     - 131.04 x 180.87 um, 23,701 um2
     - +0.24 percent

Twelve plates take the same two rows of positions as sixteen, so the smaller
netlist gives the same cell outline. The area row of run R-supply, on the cell
of commit 7e98712, measures the bounding box of the GDS, 19,463 um2 as at commit 24da5a3
(130.74 by 148.87 um there), which is 150 um2 less than Magic's outline, and the
estimate lies 0.8 percent over it. Tests engine-2.5, engine-2.7 and engine-2.8
hold the estimate to 5 percent of Magic's outlines.
