Sizing engine
=============

`bin/lansize size SPEC` reads a spec dict and writes the sized lna netlist,
cells/lna.spice for the default spec. The engine (lib/lansize/engine.tcl) works
from the kit tables in tables/ (README, Kit tables), so every transistor and
passive value at a bias and corner is a value that ngspice gave for the kit's
own models. No long-channel expression is used. Every figure that the engine
judges is that of the drawn cell, with the wiring that extraction finds in the
layout of the sizes it draws (Drawn wiring).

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
each corner. The drawn cell adds its wiring and the junctions of the signal
devices (Drawn wiring), and the schematic figures of the size report leave both
out.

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

The engine follows the six steps of the plan for each choice of its search
(Search), and judges every design on the drawn cell, with the wiring and
junctions above. Its choices are written at the top of lib/lansize/engine.tcl.
The densities and headroom are those of the first cell, as solved by the engine
at tt.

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
   the hot points is at most the NF row less a margin of 0.15 dB. The hot
   points are the corners at the greatest temperature and ff_hot_low_supply.
   The count is tried first at 128 fingers, then doubled or halved to a
   bracket, which is then halved down to the step. M3 keeps the ratio to M2
   that gives the least noise figure at 128 fingers of M2, scaled by the
   choice, and is searched again at the count found where the choice leaves
   the ratio alone. Because the minimum over M3 is flat, the least count within
   0.03 dB of it is taken.
4. RF takes the choice's share of the source conductance (0.33 in the plan)
   through (1 + A2)/RF, with A2 from the network, refined four times with RL.
   RL carries the currents of M2, M3 and RF at the level of OUT, and Rb those
   of M1 and RF at the level of S. The enable switches take at most 2.5
   percent of Rb and 4 percent of RF.
5. Cin is built of stacked positions, each a 30 um cap_mim_m3_1 plate from S
   to IN with a cap_mim_m3_2 plate from IN to S over it, so the plates are
   counted in pairs. Unless the choice fixes the count, it is the least whose
   S11 at the band's low edge, at the corners with the least capacitance, is
   1 dB under the S11 row. Where that count breaks the area row, the most
   plates that fit are taken, provided they still meet the row itself. While
   M2 is counted, the plates are those whose reactance at the band's low edge
   is 0.4 of the source resistance. Cc3 is one 16 um cap_mim_m3_2 plate, and
   Rg3 puts the corner of the coupling 8.8 times under the band's low edge.
6. The replica current that gives VB1 sets the count of MP3 at a reference of
   52 uA. RR is then set so that the rounded count still gives that current,
   and MP4 feeds MB3 at the density of M3.

The gain step, start-up and enable logic are not sized by the engine, and keep
the sizes of the cell as first drawn. VB1 and VB3 are decoupled to VSS by
cap_mim_m3_2 plates of 30 um (CB1) and 18 um (CB3). Resistor lengths are
rounded to 0.1 um.

Search
------

Each choice of the search is a share of RF, a scale of the ratio of M3 and a
count of input plates. The choices are taken in a fixed order, at most eight
of them: the plan's (share 0.33, ratio as found, the least plates that hold
the match), the shares 0.28 and 0.38, the ratio scaled by 0.8 and 1.25, and
then each larger count of input plates that the area row allows, from two
over the count of step 5's reactance. Each choice is sized by steps 1 to 6 and
then judged on every row at every point, with the margins below. Of the
choices that hold every row, the one whose worst supply current is least is
taken, and the first of equal ones. When no choice holds every row, the engine
stops with the row that stopped the plan's choice and the best figure that any
choice reached in that row, and writes no netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Judged with
     - Reason
   * - nf
     - 0.15 dB under the row
     - The engine's noise figure lies within 0.09 dB of the extracted cell at
       every point (Predictions against the extracted cell). At
       ff_hot_low_supply the noise figure of the cell of commit d80dee9 moved
       with a sigma of 0.076 dB over 100 mismatch samples (`signoff sim
       signoff/lna.toml noise --corner ff_hot_low_supply --samples 100`).
   * - idd
     - 0.2 mA under the row
     - The engine reads the current 0.01 to 0.20 mA high.
   * - gain
     - 0.5 dB over the row
     - The engine's gain lies within 0.25 dB of the extracted cell.
   * - s11
     - 0.5 dB under the row, greatest over the band
     - The engine's S11 lies within 0.63 dB of the extracted cell, mostly on
       the optimistic side.
   * - area
     - the row itself
     - The estimate lies 0.8 percent over the drawn cell's bounding box.

Each step of the search is printed on standard error by `bin/lansize size`,
with the count of M2 bracketed, the sizes of each choice and the row that it
fails or its current. A default sizing takes about 50 s on one core.

For specs/lna.tcl the plan's choice holds every row at 5.681 mA, and the share
of 0.28 holds them at 5.600 mA with 176 fingers of M2 and 15 of M3, which is
taken. The share 0.38 and the ratio scaled by 1.25 fail the current row (5.87
mA at ff_hot), and the ratio scaled by 0.8 holds at 5.780 mA. 
tests/cases holds six specs that each ask no more than specs/lna.tcl in one
row: a band of 0.4 to 0.95 GHz, a load of 100 fF, an NF row of 5.5 dB, an S11
row of -8 dB, a current cap of 10 mA and an area row of 30,000 um2. Each is
sized with every predicted row met (tests engine-9.1 to engine-9.6), and the
current cap of 10 mA gives the cell of specs/lna.tcl (engine-9.8). An area row
of 15,000 um2 lies under the least cell, one row of two plates at 15,476 um2,
and stops the engine at the area row before any choice is sized (engine-9.10).
A current cap of 1 mA stops at the current row and a noise figure of 1 dB at
the noise figure row (engine-4.1 and engine-4.2). An NF row of 4.75 dB, just
past what the cap of 6 mA allows (Design space), stops at the current row with
the best figure of its five choices (engine-4.4).

Drawn wiring
------------

The fixed allowances for the wiring of the drawn cell (0.63 dB of noise
figure and 2.7 dB of gain at commit 7e98712, 0.88 and 3.5 dB before commit
24da5a3) are gone. The network holds the lumped wiring of the drawn cell, taken
from drawn/lna.tcl (README, Drawn wiring), and the junctions of the
signal devices.

The table holds nine variants of the cell of commit 7e98712, each drawn by
layout/lna.tcl and extracted by `signoff extract`, and lumped by
lansize::parasitics. Every value of the table, the capacitance between a pair
of nets or the resistance of a series path, is fitted over the variants as

    value = c0 + sum over k of (ck n_k/n_k0 + dk n_k0/n_k)

with n_k the counts of M1, M2, M3 and input positions, and n_k0 those of the
base cell (16, 184, 14 and 8). The inverse term carries the resistance of a
strap that more fingers share, such as the VB1 feed of M1's gates at 61.5,
39.0 and 26.7 ohm for 10, 16 and 24 fingers. The nine terms pass through the
nine variants (test engine-8.1), and a design outside the drawn counts is
extrapolated. M2C keeps its ratio to M2 in the variants, as the engine sizes
it, and the lengths of the resistors are not varied.

In the network, S, VB1, OUT and the return of VSS are split at their series
paths. The plates and RB feed S, and the sources of M1 and the gates of M2 lie
behind s_m1 and s_m2. The gates of M1 and M2C lie behind vb1_m1 and vb1_m2c
from CB1 and the replicas. The drains of M2C and M3 lie behind out_dev from
the OUT port and its load, and the sources of M2 and M3 behind vss_m2 and
vss_m3 from ground. The paths s_rb and out_res are added in series to RB, RF
and RL. Each path is a resistor with its thermal noise. The wiring capacitance
of IN, S, X, G3, D2, OUT and VB1 is placed between the feeding nodes of the
two nets, and that of every other net is taken to ground. P and Q of the gain
step count as OUT, because the accumulation capacitor holds P to OUT and RST
joins Q to P.

Junctions of the drains and sources of M1, M2, M2C and M3 are added from the
kit's junction parameters of each process (drawn/junctions.tcl), with
the engine's area and perimeter of the fingers (Junctions), at the reverse
voltage of the operating point. Only the area and the outer sidewall are
added, because the junction along the gate edge depends on the width alone and
the kit tables already hold it. Test engine-8.9 holds the junction of M2's
drain to 10 percent of the difference between two ngspice runs of the device,
with and without its areas and perimeters. The drain of the open switch MST
adds its junction at OUT.

For the cell of commit 7e98712 (184 fingers of M2), the lumped values of the
base variant are 3.4 ohm from the plates to the sources of M1, 4.6 ohm to the
gates of M2, 39.0 and 14.4 ohm from CB1 to the gates of M1 and M2C, 4.1 ohm
from OUT to the drains and 1.06 ohm from VSS to the sources of M2. The last
agrees with the 1.1 ohm that an earlier calculation outside the project's
commands gave for the extracted netlist of another floor plan (*lna cell*,
Supply return).

At tt the drawn wiring and junctions cost 2.24 dB of gain and 0.41 dB of noise
figure against the engine's own schematic figures for the cell of Results, and
move S11 by -1.19 dB.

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
and 21.70 dB without, against 21.58 dB predicted by a network that then held
no junction. The network now holds the junctions of the signal devices and of
MST's drain from these values (Drawn wiring).

LVS passes with the parameters present (54 devices and 6 ports match in the run
above). The netlists that signoff hands to netgen hold no junction parameters,
so netgen does not compare them, and the layout generator ignores them.

Results
-------

The default spec gives the cell below (commit dcad009), with 176 fingers
of M2, 60 of M2C and 15 of M3, against the 184, 62 and 14 of commit 7e98712,
and RF at 0.28 of the source conductance (5.1 um against 4.2 um). The input
takes 16 plates in 8 stacked positions, the most that the area row allows,
because 18 plates take a third row of positions (23,758 um2 estimated). No
count within the area row holds S11 at 0.3 GHz 1 dB under the row at ff_cold,
so the engine takes the most plates that fit (step 5).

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
     - 176 x 2.5 um
     - Rb
     - 2p85, L 4.7 um
   * - M2C
     - 60 x 5 um
     - RF
     - 0p69, L 5.1 um
   * - M3
     - 15 x 2.5 um
     - RL
     - 5p73, L 2.0 um
   * - Cin
     - 8 pairs of 30 um plates
     - RR
     - 0p35, L 13 um
   * - Cc3
     - one 16 um plate
     - Rg3
     - 0p35, L 8 um
   * - MSB, MSF
     - 9 and 4 x 5 um
     - MP3, MP4
     - 6 and 2 x 5 um

Predictions against the extracted cell
--------------------------------------

The tables set the engine's figures for this cell (`bin/lansize size
specs/lna.tcl`, the columns of the drawn cell) beside the extracted cell in run
R-search, the whole `signoff run signoff/lna.toml` on the cell of commit
dcad009. The supply current is the op bench's. Each difference is the
extracted figure less the prediction. Gain is the least over the band, S11 the
greatest, and NF is taken at 0.9 GHz. The crossings of passives against
transistors follow the tables of the corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, engine
     - Gain, extracted
     - Difference
     - NF, engine
     - NF, extracted
     - Difference
   * - tt
     - 20.27
     - 20.20
     - -0.07
     - 3.55
     - 3.59
     - +0.04
   * - tt_cold
     - 21.66
     - 21.55
     - -0.10
     - 2.76
     - 2.79
     - +0.02
   * - tt_hot
     - 18.94
     - 18.79
     - -0.15
     - 4.40
     - 4.49
     - +0.08
   * - ss_cold
     - 21.30
     - 21.28
     - -0.01
     - 2.90
     - 2.92
     - +0.03
   * - ss_hot
     - 18.87
     - 18.88
     - +0.00
     - 4.49
     - 4.55
     - +0.06
   * - ff_cold
     - 21.40
     - 21.17
     - -0.23
     - 2.78
     - 2.81
     - +0.03
   * - ff_hot
     - 18.18
     - 17.93
     - -0.25
     - 4.51
     - 4.60
     - +0.09
   * - ff_hot_low_supply
     - 17.05
     - 16.87
     - -0.18
     - 4.81
     - 4.89
     - +0.08

.. list-table::
   :header-rows: 1

   * - Corner
     - S11, engine
     - S11, extracted
     - Difference
     - Idd, engine (mA)
     - Idd, extracted (mA)
     - Difference
   * - tt
     - -14.35
     - -14.09
     - +0.25
     - 4.661
     - 4.646
     - -0.015
   * - tt_cold
     - -13.16
     - -13.22
     - -0.06
     - 4.304
     - 4.288
     - -0.016
   * - tt_hot
     - -13.04
     - -12.41
     - +0.63
     - 4.975
     - 4.862
     - -0.113
   * - ss_cold
     - -15.59
     - -15.29
     - +0.30
     - 3.675
     - 3.663
     - -0.012
   * - ss_hot
     - -11.44
     - -11.21
     - +0.23
     - 4.377
     - 4.359
     - -0.018
   * - ff_cold
     - -11.37
     - -11.60
     - -0.23
     - 5.022
     - 4.952
     - -0.070
   * - ff_hot
     - -12.80
     - -12.47
     - +0.34
     - 5.600
     - 5.399
     - -0.201
   * - ff_hot_low_supply
     - -12.32
     - -11.95
     - +0.37
     - 4.697
     - 4.586
     - -0.111

The gain lies within 0.25 dB of the extracted cell at every point, the noise
figure within 0.09 dB and S11 within 0.63 dB (tt_hot), so every figure is
inside the 1 dB, 0.3 dB and 1 dB that the engine is held to. The engine reads
the noise figure low by 0.02 to 0.09 dB and the gain high by up to 0.25 dB. Its
S11 is optimistic by 0.23 to 0.63 dB at every point but tt_cold and ff_cold.
The supply current is read 0.01 to 0.20 mA high.

The engine does not judge the crossings of passives against transistors, but
the kit tables hold their passives (README, Kit tables), so it predicts them.
The table below sets its figures for the same cell beside run R-cross (`make
crossings` on commit 388ba21, *lna cell*, Crossings). Its S11 is optimistic by
0.18 to 0.94 dB there. At ss_cold_passives_low it stops, because MR2 of the
reference sits at 32 mV of drain-source voltage there, too far under the
tables' grid (Undecided steps).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, engine / extracted
     - NF, engine / extracted
     - S11, engine / extracted
     - Idd, engine / extracted (mA)
   * - ss_hot_passives_low
     - 19.31 / 19.16
     - 4.44 / 4.51
     - -13.18 / -13.00
     - 5.646 / 5.56
   * - ff_cold_passives_high
     - 21.05 / 20.88
     - 2.81 / 2.85
     - -15.38 / -14.44
     - 3.816 / 3.75
   * - ff_hot_passives_high
     - 17.68 / 17.48
     - 4.60 / 4.71
     - -9.88 / -9.51
     - 4.264 / 4.11

Test engine-8.12 extracts the cell and runs the ac bench at
ff_hot_passives_high as make crossings does, and holds the engine to 0.5 dB of
gain and 0.6 dB of S11 there.

Before the wiring was taken from the drawn cell, the engine's allowances read
the gain of the cell of commit 7e98712 up to 1.15 dB low (ff_cold) and its S11
off by up to 2.26 dB (ss_hot), and the first cell's gain 1.18 dB high at
ss_cold. Two steps of the present network were tried on their own, outside the
project's commands. With the lumped wiring and no junctions, the engine read
the gain of the cell of commit 7e98712 0.71 to 0.90 dB high against run
R-supply and its S11 up to 1.11 dB optimistic (ss_hot). With the junctions
added but the wiring of P and Q taken to ground rather than to OUT, it read the
gain of this section's cell 0.38 to 0.48 dB high against R-search.

The tests hold the engine's schematic figures at tt against a schematic
simulation of its own netlist to 1 dB on gain and NF, 1.5 dB on S11 at 0.3 GHz
and 10 percent on the supply current (engine-2.1 to engine-2.4), and its drawn
figures at ss_hot against the extracted cell, which the test extracts and
simulates with `signoff sim` as CI does, to 1 dB of gain, 0.3 dB of noise
figure and 1 dB of S11 (engine-8.11). At tt the engine's schematic figures are
22.51 dB of gain, 3.14 dB of noise figure and -13.16 dB of S11 at 0.3 GHz,
against 22.75, 3.12 and -13.11 dB from the schematic simulation.

Design space
------------

doc/study.tcl sizes the cell for each pair of an NF row and a load, with every
other key of specs/lna.tcl kept but the current cap, which is set to the
greatest that a spec may ask (50 mA) so that the engine returns the least
current that holds the other rows. Each pair is sized in a tclsh of its own,
at most N at a time, and a pair that the engine refuses is kept with its row.
The point's current is the greatest over the engine's points, and its corner
is the point of the greatest noise figure, which sets the count of M2. The
table below is run R-study, `tclsh doc/study.tcl build/study -jobs 4` on commit
b15db95, which took 363 s of wall time and 22.4 CPU-minutes on 8 cores.
doc/study.svg is the chart that the same run drew, and is not edited by hand.

.. list-table::
   :header-rows: 1

   * - NF row (dB)
     - 100 fF
     - 200 fF
     - 300 fF
     - 400 fF
     - Corner
   * - 4.00
     - nf
     - nf
     - nf
     - nf
     -
   * - 4.25
     - s11
     - s11
     - s11
     - s11
     -
   * - 4.50
     - s11
     - s11
     - s11
     - s11
     -
   * - 4.75
     - 6.187 mA, 200
     - 6.197 mA, 200
     - 6.394 mA, 208
     - 6.271 mA, 200
     - ff_hot_low_supply
   * - 5.00
     - 5.600 mA, 176
     - 5.600 mA, 176
     - 5.609 mA, 176
     - 5.694 mA, 176
     - ff_hot_low_supply
   * - 5.25
     - 5.194 mA, 152
     - 5.194 mA, 152
     - 5.068 mA, 152
     - 5.252 mA, 160
     - ff_hot_low_supply
   * - 5.50
     - 4.664 mA, 136
     - 4.672 mA, 136
     - 4.822 mA, 136
     - 4.973 mA, 144
     - ff_hot_low_supply

Each sized cell gives the current and the fingers of M2. Every sized point is
set by ff_hot_low_supply, where the noise figure is worst. The current falls by
about 1.0 mA from an NF row of 4.75 dB to one of 5.0 dB and by about 0.5 mA a
quarter dB after that, and a heavier load costs up to 0.3 mA. Under 4.75 dB the
input plates that the area row allows no longer hold S11 at 0.3 GHz as M2
grows (-9.81 to -9.95 dB at 4.5 dB with 100 and 200 fF, -8.94 to -9.46 dB at
4.25 dB), and at 4.0 dB the noise figure stops at 3.95 dB with 312 fingers of M2,
because RL cannot be drawn short enough (64 ohm) for 320. The points are not
monotonic in the load, because the search takes the least current among
discrete choices and counts of M2 in steps of 8 fingers. At 5.25 dB the load of
300 fF takes the share of 0.28 at 5.068 mA, while at 100 fF the same share
gives 5.217 mA and the ratio of M3 scaled by 1.25 is taken at 5.194 mA
(`bin/lansize size` on the two pairs, outside the study). With the cap of
6 mA of specs/lna.tcl, an NF row of 4.75 dB is refused at the current row
(test engine-4.4).

Undecided steps
---------------

No step of the engine that fails to settle passes silently. The fixed-point
loop of a diode's gate voltage (MB1, MB2, MB3) raises an error that names the
device, the corner and its last two values when it has not settled to 1 uV in
30 passes, or when it settles outside the 0.3 to 1.5 V of the table's drain
grid. The reference's bisection between 2 and 200 uA raises an error naming
MR1 against MP2, the corner, the supply and the currents at both ends when
either end never moved, which means that the bracket holds no solution. The
ends are judged after the bisection, because MR2's table cannot carry 2 uA at
ff_hot, and checking them first would refuse every design there. The replica
loop of the operating point runs until VB1 and VB3 settle to 1 uV, at most 60
passes, and a level of S, X, D2 or OUT that the Newton steps leave at the
bounds of their search is an error.

A bias that lies off a table's grid at the solution is either a note or an
error. The drain of a bias device (MR1, MR2, MP1 to MP4) off its grid but at
50 mV or more is a note, because the table's edge, or the linear fall of the
current under the nfet grid's least Vds of 0.3 V, stands in for it. Every other
bias off a grid is an error that names the device, the corner and the value,
and so is any bias off the grid of M1, M2, M2C, M3 and the enable switches,
whose small-signal values the network takes at that bias. The size report
prints each note under the figures, beside the point that it affects.

For the cell of Results the notes are MR2's drain at 0.226 V (tt_cold) and
0.093 V (ss_cold) and MR1's at 1.547 V (ss_cold). At ss_cold the reference
therefore takes MR2 in triode from the table at 0.3 V, which sets the error of
Iref there, and the error is not estimated. At 1.62 V the cell gives notes on
MR2 at every corner but ff_hot, and at ss_cold an error, MR2's drain lying
50 mV below its source. The engine judges 1.62 V at ff_hot only, where no note
fires. A spec with a supply of 1.98 V stops at the enable switch MSB at every
corner, because the switch table reaches a gate voltage of 1.8 V only.
tests/undecided.test holds a case for each error and
note, with cases just inside and just past each limit.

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

For the cell of Results, whose M1 is unchanged, the floors are again 4.41, 4.51
and 4.24 dB, against schematic figures of 3.95, 4.03 and 4.06 dB at tt_hot,
ss_hot and ff_hot. On the drawn cell RF costs 0.06 dB of noise figure and
0.23 dB of gain at tt, at a share of 0.27.

Planted faults
--------------

The engine predicts each planted fault on the drawn cell before the fault is
built. rf_halved draws RF at 1.99 um in place of 5.1 um, which is half its
resistance at tt (1.46 against 2.93 kohm), and cg_quarter gives M1 4 of its 16
fingers. Each fault is a patch in tests/faults, and signoff/lna.toml holds an
entry for each pair of fault and row. signoff applies the patch to a copy of
the project, draws the layout again with `make -B layout`, extracts it and
runs the row at the ten corners. The table gives the engine's figures
(`bin/lansize size specs/lna.tcl`, worst over its points) beside the faulted
and unfaulted extracted cell in run R-search, each at its worst corner.

.. list-table::
   :header-rows: 1

   * - Entry
     - Row
     - Engine, unfaulted
     - Engine, faulted
     - Extracted, unfaulted
     - Extracted, faulted
     - Caught
   * - rf_halved_gain
     - gain at least 14 dB
     - 17.05 dB
     - 16.87 dB
     - 16.87 dB
     - 16.71 dB
     - no
   * - rf_halved_s11
     - S11 at most -10 dB
     - -11.37 dB (ff_cold)
     - -10.23 dB (ff_cold)
     - -11.21 dB (ss_hot), -11.60 at ff_cold
     - -10.75 dB (ff_cold)
     - no
   * - cg_quarter_nf
     - NF at most 5.0 dB
     - 4.81 dB
     - 7.49 dB (ss_hot)
     - 4.89 dB
     - 7.43 dB (ss_hot)
     - yes
   * - cg_quarter_s11
     - S11 at most -10 dB
     - -11.37 dB (ff_cold)
     - -6.17 dB (ss_hot)
     - -11.21 dB (ss_hot)
     - -6.13 dB (ss_hot)
     - yes

The gain rows are worst at ff_hot_low_supply in every column, and the unfaulted
noise figure as well. With the drawn wiring the engine now predicts both
planted spec faults to within 0.16 dB of gain, 0.52 dB of S11 and 0.06 dB of
noise figure of the faulted extracted cell. It puts the change of S11 that
halving RF makes at ff_cold at +1.14 dB, against +0.85 dB extracted, and the
change of gain at -0.18 dB, against -0.16 dB. Before, on the schematic network
of commit 7e98712, it put rf_halved's S11 at -8.97 dB against -10.42 dB
extracted. A quarter of M1 drops the current of M1, the level of S and with it
the current of M2, so the noise figure rises by 2.7 dB and S11 by 5 dB. At
ss_cold the faulted cell leaves the tables, and it is not predicted there. The
lvs, drc and guard-ring faults are not predicted by the equations.

In R-search the faults check caught six of its eight entries, out_in_short
(lvs), cap_gate_spacing (drc) and guard_ring among them. rf_halved failed
neither of its rows. The gain row keeps 2.87 dB at its worst corner and halving
RF takes 0.16 dB of it, and S11 keeps 1.21 dB while the fault raises it by
0.85 dB at ff_cold, so only a cell moved toward its limits would fail, and that
is not done. Both entries stay open on signoff/pending with these figures.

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
row of cells/lna.spice is the layout of commit dcad009, whose outline equals
that of commit 7e98712.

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
netlist gives the same cell outline. The area row of run R-search, on the cell
of commit dcad009, measures the bounding box of the GDS, 19,463 um2 as at commit 24da5a3
(130.74 by 148.87 um there), which is 150 um2 less than Magic's outline, and the
estimate lies 0.8 percent over it. Tests engine-2.5, engine-2.7 and engine-2.8
hold the estimate to 5 percent of Magic's outlines.
