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
nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po, cap_mim_m3_1 and
cap_mim_m3_2. Resistor lengths are those of the kit's generator classes, whose
values include the contact heads. The sizes are written by the sizing engine
from specs/lna.tcl (*Sizing engine*), and the table below gives them as of
commit 7e98712.

The figures under Figures and Crossings are from the cell of commit dcad009,
which commit 3969988 still holds. Those under Supply are from the cell of
commit 7e98712, which differs from that of commit 24da5a3 in its devices only
(the floor plan is the same). The section Revision after extraction holds the
figures of commit 24da5a3. The currents and hand checks under Bias, other than
those under Supply, were taken on the first cell, commit c209f03. The table
under Input match compares the extracted netlists of commits 305070a and
c209f03, whose input plates lay over the rows. The first cell differed from the
present one in M2 (176 fingers), M2C (60 fingers), R1 (L 7 um), MSB (8
fingers), RF (L 4 um), RL (L 1.6 um) and RR (L 12.5 um), and it had 15 single
input plates, a cap_mim_m3_1 Cc3 and nfet decoupling capacitors.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Connection
     - Role
   * - Cin
     - 16 plates of 30 by 30 um in 8 stacked pairs, cap_mim_m3_1 under
       cap_mim_m3_2, 29.1 pF at tt
     - S on the shared met4, IN on met3 and met5
     - input coupling, sets S11 at 0.3 GHz
   * - M1
     - nfet_01v8_lvt, 16 fingers of 5 um, L 0.15 um
     - drain X, gate VB1, source S
     - common-gate matching device
   * - R1
     - res_high_po_2p85, L 5.8 um
     - VDD to X
     - common-gate load
   * - Rb, MSB
     - res_high_po_2p85, L 4.6 um, and nfet_01v8, 10 fingers of 5 um
     - S to SB, SB to VSS with gate EN
     - DC path of M1, opened by EN low
   * - M2
     - nfet_01v8_lvt, 184 fingers of 2.5 um, L 0.15 um
     - drain D2, gate S
     - common-source path
   * - M2C
     - nfet_01v8, 62 fingers of 5 um, L 0.15 um
     - drain OUT, gate VB1, source D2
     - cascode of M2
   * - RF, MSF
     - res_high_po_0p69, L 4.2 um, and nfet_01v8, 4 fingers of 5 um
     - OUT to F, F to S with gate EN
     - feedback, opened by EN low
   * - Cc3, Rg3
     - cap_mim_m3_2 plate of 16 by 16 um, and res_high_po_0p35, L 8 um
     - X to G3, VB3 to G3
     - coupling and gate bias of M3
   * - M3
     - nfet_01v8, 14 fingers of 2.5 um, L 0.15 um
     - drain OUT, gate G3
     - cancelling transconductor
   * - RL
     - res_high_po_5p73, L 1.9 um
     - VDD to OUT
     - output load
   * - CB1, CB3
     - cap_mim_m3_2 plates of 30 by 30 um and 18 by 18 um
     - VB1 to VSS, VB3 to VSS
     - bias decoupling

The capacitance of Cin is that of the kit tables at tt, where a 30 um plate of
either kind reads 1.818 pF at 0.3 GHz.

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
threshold device lowers V(S) by about 0.1 V.

Since commit 7e98712 M1 and its replica MB1 are nfet_01v8_lvt as well, which
lowers VGS1 and VB1 by about 0.1 V more and leaves the mirror output MP3 that
feeds VB1 room at 1.62 V (Supply, under Bias). An lvt M1 was first refused,
because at the low current density of the first sizing its input resistance
moved from 33 to 63 ohm between -40 and 100 C on the schematic. Sized by the
engine at the same gm/Id as the regular device, with 0.40 of the source
conductance in M1 and 0.33 in RF, the schematic of commit 7e98712 gives 37 to
59 ohm at 0.3 GHz over the nine corners at 1.8 V, and S11 holds with 1.4 dB of
margin after extraction.

The bias mirror, the start-up and the two inverters use pfets, which the plan
does not list. A current must be sourced into VB1 from VDD, and the inverse of
EN and GS must be made without a static current. The mirror uses pfet_01v8_lvt,
because the regular pfet_01v8 needs about 1.1 V of gate voltage at these
currents, which left the reference no headroom at -40 C.

The plan lays single MIM plates over the devices (*lansize architecture*,
sections Circuit and Layout). The input plates of the revised cell are stacked
instead, a cap_mim_m3_1 under a cap_mim_m3_2 in each position, and stand in a
block of their own south of the rows. A stacked pair
holds two plates in one footprint, so Cin grows from 15 to 16 plates within the
area row, and nothing but the substrate lies under the input plates.

The plan decouples VB1 and VB3 with MOS capacitors under the MIM array, and
its Cc3 is a cap_mim_m3_1 plate. In the revised cell CB1, CB3 and Cc3 are
cap_mim_m3_2 plates on met4 and met5 over the rows. They take no width from the
rows, whose devices then fit beside the plate block in 20,000 um2.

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

The currents in the table and the checks that follow were taken on the first
cell (commit c209f03), whose RR was 12.5 um long against the 12 um of commit
24da5a3. They have not been taken again.

.. list-table::
   :header-rows: 1

   * - Branch
     - Devices
     - Current at tt, first cell
   * - reference
     - MR1 (lvt, 2 um), RR (0p35, L 12 um), MR2 (lvt, 12 fingers of 5 um)
     - 50 uA in MR1
   * - VB1 replica
     - MP3 (5 fingers), MB1 (2 fingers of 5 um), MB2 (lvt, 2 fingers of 2.5 um)
     - 58 uA
   * - VB3 replica
     - MP4 (2 fingers), MB3 (1 finger of 2.5 um)
     - 27 uA

As a hand check of the reference at tt, 27 C (schematic operating point), V(A)
is 0.704 V and RR of 12.5 um measures 13.4 kohm in a separate run, which gives
52.5 uA. MR1 carries 50.1 uA, about 5 percent less, because MP2 works at a
lower drain voltage than the diode MP1.

The core does not copy the reference exactly. M1's current is set by Rb and
V(S), not by the mirror, and its drain-source voltage is 0.49 V against the
0.81 V of the diode-connected MB1 at tt, so V(S) stands 10 to 40 mV under the
replica's MID on the extracted cell (27 mV at tt on the schematic).
The offset is least at the hot corners, where the noise figure needs the
current, and largest at ss, -40 C. A resistor-defined reference still moves
with the res corner, so the supply current of commit 24da5a3 ranges from
3.21 mA at ss_cold to 5.41 mA at ff_hot in its signoff run.

The start-up inverter MSP, MSN watches B. While B is low it turns on MS, which
pulls the mirror's gate line C down through MSE, so the reference cannot rest
at zero current. MSP is a regular pfet, so it is fully off once B rises above
about 1.2 V.

VB1 and VB3 are decoupled to VSS by the cap_mim_m3_2 plates CB1 (30 um) and
CB3 (18 um), which lie over the rows.

Supply
------

A tag runs its receiver from a storage capacitor that sags toward the
power-good threshold, so 1.62 V is an operating point of the cell. The supply
bench runs the operating point at 1.62, 1.8 and 1.98 V at every corner and
prints the spread of the supply current against its value at 1.8 V, the spread
of V(S), and the headroom that VB1 leaves its feed MP3 at 1.62 V (VDD less
VB1). The project's rows idd_supply (at most 5 percent) and vb1_headroom (at
least 0.2 V) judge the first and the last, and neither is met.

M2's gate is S, so its current follows V(S) = VB1 - VGS1. At ff_hot M2 runs at
a gm/Id of 13.7 1/V, and V(S) rises 36.7 mV from 1.62 to 1.98 V, so I(M2) moves
46 percent and the supply current 36 percent (schematic of commit 3b67efa).
The supply reaches S by three routes:

- the bias, because MP3 sources more current into the replica stack as its
  source-drain voltage rises, and VB1 rises with it
- X, which rises with VDD through R1 and lowers VGS1 through the drain
  conductance of M1
- OUT, which RL lifts with VDD, so that RF carries more current into S

Each route was removed in turn on the schematic of commit 3b67efa, with VB1
and VB3 held by ideal sources at their 1.8 V values, then R1 and then RL fed
from a fixed 1.8 V rail (`signoff sim signoff/lna.toml supply --corner C
--schematic --samples 0` in a copy of the project with the netlist edited).

.. list-table::
   :header-rows: 1

   * - Corner
     - As drawn
     - Bias held
     - R1 on a rail too
     - RL on a rail too
     - Shares of bias, X and OUT
   * - ff_hot
     - 3.10 / 4.14 / 5.00 mA, 46 percent
     - 35 percent
     - 17 percent
     - 0.2 percent
     - 24, 39 and 37 percent
   * - ff_cold
     - 2.00 / 3.36 / 4.43 mA, 72 percent
     - 51 percent
     - 23 percent
     - 0.9 percent
     - 29, 40 and 30 percent
   * - tt
     - 1.69 / 3.07 / 4.03 mA, 76 percent
     - 39 percent
     - 18 percent
     - 1.1 percent
     - 49, 27 and 23 percent

The columns give I(M2) at 1.62, 1.8 and 1.98 V and its spread against the
1.8 V value. The rest with all three routes held comes from the gates of MSB
and MSF, which follow EN. At tt the bias route acts mostly at the low end,
where MP3 keeps only 0.16 V and its current falls from 60 to 44 uA.

As a hand check at ff_hot, M1 has gm 9.18 mS, gds 0.817 mS and gmbs 0.846 mS at
1.8 V. Over the range its drain-source voltage rises 289 mV, its current 41 uA
and VB1 19.2 mV. The drain term gives -25.7 mV of VGS1, the current term
+4.5 mV and the body term +3.4 mV, so VGS1 falls 17.8 mV and V(S) rises
36.9 mV, against 17.6 and 36.7 mV simulated. With gm2 of 56.5 mS, I(M2) rises
2.00 mA against 1.90 mA simulated, and 1.93 mA with gm2 taken over each half of
the range.

A servo that holds V(S) to a replica of M2 removes the routes through X and
OUT. Three were built on the schematic, and none was kept (the records are in
doc/attempts, named by the row idd_supply):

.. list-table::
   :header-rows: 1

   * - Servo
     - Supply current spread
     - Rows at 1.8 V
   * - amplifier holding V(S) at an M2 replica fed at a low node
     - 7.8 percent at ff_hot, 14 at tt, 54 at ss_cold (lvt M1)
     - 6.84 mA at ss_hot_passives_low while NF is 4.22 dB at ff_hot
   * - amplifier holding V(S) at the MID of the replica stack
     - 12 to 15 percent at ff_hot, 37 to 42 at tt
     - NF 4.38 to 4.53 dB at ff_hot once the current is scaled under the idd row
   * - the gate of MB2 on S
     - 17 percent at ff_hot, 41 at tt
     - MP3 still moves the target with the supply

The first servo holds the supply wherever VB1 leaves its amplifier room, but
it copies the reference current into M2 exactly. The reference is a
gate-source voltage across RR, which is 27 percent higher at
ss_hot_passives_low than at ff_hot (V(A) 0.772 against 0.608 V). The cell as
drawn has the opposite trend, because MP3 starves at the ss corners, which is
the bias route itself. A servo therefore needs a reference whose current does
not rise at ss, and its mirrors must hold their ratio at 1.62 V without the
headroom for cascodes. None was found within this revision.

The cell of commit 7e98712 keeps the replica bias and takes M1 and MB1 as lvt
devices instead, which lowers VB1 by about 0.1 V. The table gives the supply
bench on the extracted cell in run R-supply (Figures), with the schematic of
commit 3b67efa before it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Spread, commit 3b67efa, schematic
     - Spread, commit 7e98712, extracted
     - VB1 headroom, commit 3b67efa, schematic
     - VB1 headroom, commit 7e98712, extracted
   * - tt
     - 53.3 percent
     - 40.8 percent
     - 0.157 V
     - 0.228 V
   * - tt_cold
     - 66.9 percent
     - 51.0 percent
     - 0.103 V
     - 0.165 V
   * - tt_hot
     - 42.5 percent
     - 33.7 percent
     - 0.217 V
     - 0.293 V
   * - ss_cold
     - 91.5 percent
     - 71.9 percent
     - 0.052 V
     - 0.099 V
   * - ss_hot
     - 54.9 percent
     - 42.4 percent
     - 0.144 V
     - 0.206 V
   * - ff_cold
     - 49.8 percent
     - 40.4 percent
     - 0.196 V
     - 0.263 V
   * - ff_hot
     - 35.9 percent
     - 29.6 percent
     - 0.318 V
     - 0.403 V
   * - ss_hot_passives_low
     - 66.5 percent
     - 51.8 percent
     - 0.126 V
     - 0.182 V
   * - ff_cold_passives_high
     - 45.7 percent
     - 39.1 percent
     - 0.218 V
     - 0.290 V

The schematic of commit 7e98712 gives the same spreads within 1.6 percent and
the same headroom within 7 mV. The headroom still misses 0.2 V at ss_cold,
tt_cold and ss_hot_passives_low. VB1 can be lowered only by a lower V(S) or a
lower VGS1, and three further steps were tried on the schematic at ss, -40 C
and 1.62 V (records in doc/attempts, named by the row vb1_headroom):

.. list-table::
   :header-rows: 1

   * - Step on top of the lvt M1
     - Headroom
     - Cost
   * - M1's body tied to S in an isolated p-well
     - 0.158 V
     - about 190 um2 of deep n-well ring, estimated from the kit's rules and
       not drawn; 0.10 to 0.12 pF of junction at S, 0.1 to 0.4 dB of S11
   * - M2 at 200 or 240 fingers, the current kept
     - 0.114 and 0.120 V
     - S11 at ff_cold -10.54 and -9.86 dB on the schematic
   * - Cc2 from S to M2's gate, which takes a bias of its own
     - 0.313 V
     - a 5.7 pF plate (2,809 um2) against 537 um2 free; a plate that fits
       loses about 4 dB of gain
   * - M1 at 40 fingers, and with the body tie at 60 fingers
     - 0.125 and 0.194 V
     - S11 -8.72 dB at the crossing and 6.07 mA at 1.8 V with the body tie

The body tie is the best step that fits the area row and still leaves
0.04 V missing. At ss_cold and 1.62 V MP3 runs in triode in every attempt but
the Cc2 one, so part of the lower VB1 there comes from the starving itself.

Enable
======

EN low turns MPE on, which lifts C to VDD and turns the mirror off, and the
inverter MPI, MNI takes ENB high, so MNEB, MNE1 and MNE3 pull B, VB1 and VB3
to VSS. M1, M2C and M3 are then off, and MSB and MSF open the return of Rb and
the RF path, so no DC path from VDD remains. With the supply at 0 V the same
switches are open, and the input reads 7.7 kohm or more at 0.9 GHz in the
signoff run of commit 24da5a3, where Rb alone had held it at 0.5 kohm.

Gain step
=========

GS low turns MST on through the inverter MPG, MNG, which grounds XRST and the
accumulation capacitor MCS (a pfet_01v8_lvt of 30 fingers of 5 by 2 um whose
drain, source and well are P and whose gate is OUT). The capacitor and resistor
then lie in series across OUT and lower its impedance at RF. No DC current
flows in either setting. With GS high, P floats and OUT sees MCS in series with
the small capacitance of P.

The step misses its stretch row of 5.5 to 6.5 dB. At 0.9 GHz it is 4.52 dB
(ff_hot) to 6.70 dB (ss_cold) on the schematic and 3.83 dB (ff_hot) to 4.81 dB
on the extracted cell of commit 24da5a3 (runs R-sch and R-ext, under Revision
after extraction). On the extracted cell of commit 7e98712 it is 3.64 dB
(ff_hot_low_supply) to 4.74 dB (tt_cold) in run R-supply, and s11_low_gain
reaches -9.86 dB at ss_hot, where it alone misses. The causes below were
found on the cell of commit 24da5a3 and were not studied again. Three causes
hold it back:

1. On the schematic the shunt's step spreads by 2.2 dB over the corners, more
   than the 1 dB window of the row, so no single size of RST and MCS holds 5.5
   to 6.5 dB at every corner with this topology.
2. The wiring of P and Q adds resistance in series with the shunt. At ff_hot,
   removing every net's wiring from the extracted netlist brings the step to
   4.53 dB (the schematic's 4.52 dB), and removing that of P and Q alone to
   4.41 dB, so P and Q take about 0.6 dB. Removing the wiring of OUT alone
   gives 3.75 dB.
3. In the low setting the feedback's share of the match falls with the gain,
   because the input conductance that RF gives scales with 1 + gain. The input
   resistance rises, so s11_low_gain reaches -10.09 dB (tt_hot) to -13.59 dB
   on the schematic and -9.20 dB (ff_hot) to -11.85 dB extracted, where it
   misses at tt_hot, ss_hot, ff_hot and ff_cold_passives_high.

Layout
======

layout/lna.tcl draws the cell with Magic from cells/lna.spice, using the kit's
device generators, so a change of size in the schematic is a change of the
layout. `make layout` writes build/layout/lna.gds. The generator draws an
outline of 131.04 by 149.67 um, and the area row reads 19,463 um2 for the
bounding box of the cell.

Input plates
------------

The sixteen input plates stand in eight positions, four columns by two rows
of 30 um plates 1.2 um apart, in a block along the south edge. Each position
holds a cap_mim_m3_1 under a cap_mim_m3_2. The met4 between them is the top
plate of the lower one and the bottom plate of the upper one, and carries S.
The met3 and met5 outer plates carry IN, and they meet through stacked via3
and via4 on a met4 island west of the plates, which keeps 1.34 um from every
capm2 (cap2m.11). The two contact fields of a position lie side by side,
because they must not cross (cap2m.8).

The met4 of S runs north past the plates into a 4.8 um bus. A met3 strip under
the bus, as long as the drops need, takes S down through via3, and a met2 strap
drops from each S terminal of the south row straight to the strip, so S has no
channel track.

Nothing lies under the input plates but the substrate: no device, well, tap
or track of another net. The ptap ring runs north of the bus, between the
plate block and the rows.

Rows and channels
-----------------

The transistors and resistors sit in three rows north of the plate block,
with a routing channel under each row and one over the last, so neighbouring
rows share the channel between them. The south row holds the RF devices with
the enable switches MSB and MSF. The middle row holds MCS and RST of the gain
step, the enable pulls MNE1 and MNE3, the replicas and the mirror outputs MP3
and MP4, and MST at its east end. MST stands there, away from MNE1, because the
wide gate strap of MST, which rises to GSB, would otherwise pass within 0.3 um
of an ENB strap that comes down from the north row over the GSB track. The north row holds the reference, the start-up, the enable and
gain-step inverters and the mirror MP1, MP2, with RR turned on its side.

The channel tracks are met1, 0.2 um apart, with 1.4 um between a channel and
its row, and the straps across them are met2. Channels are numbered from the
south, and their tracks are listed from the row that they serve outward. VDD,
VB3 and EN rise on met2 west of the rows between the channels that carry them.

.. list-table::
   :header-rows: 1

   * - Channel
     - Place
     - Tracks, width in um
   * - 1
     - south of the south row
     - VDD 2.0, VB3 0.6, F 0.6, VSS 3.0
   * - 2
     - between the south and middle rows
     - X 1.0, G3 0.6, SB 0.4, EN 0.4, OUT 2.5, VB1 2.0
   * - 3
     - between the middle and north rows
     - P 0.6, Q 0.6, MID 0.4, VB3 0.6, VSS 1.0, VDD 1.0, ENB 0.4, GSB 0.4,
       C 0.4, A 0.4, GS 0.4, EN 0.4
   * - 4
     - north of the north row
     - B 0.4, K 0.4, VDD 1.0, VSS 1.0, VB3 0.6

Wide transistors are folded into more rows of fingers until each row of the
cell ends short of the east edge, and no row grows higher than 27.4 um. One
closed ptap ring on li and met1, tied to VSS, encloses the rows, and a tap rung
on each side of every row keeps every device within 15 um of a tap (LU.2). Each
run of pfets has an ntap ring of its own: MCS's is tied to P, the others to
VDD.

Plates over the rows
--------------------

Cc3, CB1 and CB3 lie over the rows as cap_mim_m3_2 plates, with the bottom
plate on met4 and the top plate on met5, above every track. Each plate starts
over the west end of a device and is kept clear of the tracks of its own nets.
It comes down to its tracks on stacks of via3, via2 and via1, the bottom plate
from a met4 tab and the top plate from met5 through a met4 island that keeps
1.34 um from the capm2 (cap2m.11).

.. list-table::
   :header-rows: 1

   * - Plate
     - Over
     - Top plate (met5)
     - Bottom plate (met4)
   * - Cc3, 16 um
     - RL, south row
     - G3 in channel 2
     - X in channel 2
   * - CB1, 30 um
     - MNE1, middle row
     - VB1 in channel 2
     - VSS in channel 4
   * - CB3, 18 um
     - MNE3, middle row
     - VB3 in channel 4
     - VSS in channel 4

Supply return
-------------

VSS returns on met3, which lies between the channels' met1 and met2 and the
plates' met4 and met5. A rail over the VSS track of channel 1 carries the
return of M2 and M3 to the VSS port, and a met3 riser at each side of the cell
joins it to the VSS tracks of channels 3 and 4. Via stacks join the rail to its
track every 1.6 um where they keep clear of the met2 of other nets, and every
VSS strap of 0.5 um or wider that crosses the rail is joined to it. The rail
breaks over the drops of S, which would otherwise couple to it. Of the wiring
of any single net, that of VSS costs the most gain and S11 (Wiring cost, under
Revision after extraction). A calculation outside the project's commands (a
script that solved the resistor network of VSS in the extracted netlist of
attempt 4, with all terminals of a device joined) gave an effective resistance
from the VSS port of 1.1 ohm to the sources of M2, 8.2 ohm to those of M3 and
8.3 ohm to the bottom plate of CB1.

Guard ring
----------

The ptap ring round the rows is drawn by the kit's guard-ring generator with
full met1, and every VSS track of the channels runs into it at both ends.
layout/guard_check.tcl checks the ring in Magic, and `make guard` runs it on
build/layout/lna.gds. `make test` calls it.

The generator names every use after its device, so the check finds M1 and M2
as the uses XM1 and XM2. It flattens the cell, and takes the ptap that li
covers and met1 covers in turn, each joined into strips by Magic. A grid cut
at every edge of these strips and of the two devices is filled from a frame
round the cell, and a device that the fill reaches is not enclosed. For each
device the check then selects the net of the ring beside the region that holds
it, which must carry the VSS label. The last line of its output says pass or
fail with the reason, and its exit status is 0 or 1. A missing or unreadable
layout, a missing use and an empty ring fail. On the cell of this revision it
passes in about 7 s.

tests/guard.test draws small cases with tests/cases/guard_draw.tcl and checks
each one. These are a closed ring, the ring removed, a 1 um gap in its met1, li
or tap, a 10 nm slit in its met1, a ring that holds M1 but not M2 and the
reverse, a closed ring on another net, a ring with no label in a p-well whose
only VSS label is on a ptap outside it, a missing use, a missing file and a
garbled one. The test also runs the check on the drawn cell.

signoff sees a missing ring only through its side effects. On a copy with the
ring and its rungs left out (the patch of the fault guard_ring), lvs found the
bodies of the nfets on an untied substrate and drc found 361 places of LU.2.
A gap in the ring leaves the substrate tied and every device within 15 um
of a tap, so neither check can see it. On a copy with a 1 um gap cut through
the east side of the ring beside the south row, lvs passed, drc failed only at
the contacts of the ring that the cut left partial, and the guard-ring check
found XM1 not enclosed. Both copies were trials outside the project's
commands.

Devices
-------

The source and drain bars of every transistor are met2, alternate across the
width of its fingers and fill it, and each runs to its net's spine at its own
side of the device. The source spines of M2 (5 um) and M3 (3 um) and the S
spine of M1 (4 um) are widened. The kit's generator contacts each finger at
one end only at L = 0.15 um, so poly strips in the gaps between rows of
fingers tie every finger end to its neighbour's contact, and met1 gate bars
over each gap, closed by side bars, strap every gate at both ends of its
fingers. Every gate bar is doubled on met2 between the spines, since no signal
net now lies under the input plates. Gate straps leave the bar that faces the
gate's channel across the whole device, except at M2, M2C and MCS, whose gates
take a 1.5 um strap at each end of the fingers. At M2 that gate is S, and wide
straps there add to the capacitance of S.

A resistor whose two nets share a channel is turned on its side, and RR is
turned as well. The others stand with the net of the north channel at the top.
The straps of X on R1 and of OUT on RL are narrowed to 1.5 um.

Ports
-----

Every port lies on the west edge.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - IN
     - met3
     - mid-height of the plate block
   * - VSS
     - met3
     - west end of the rail over channel 1
   * - VDD
     - met2
     - track of channel 1
   * - OUT, EN
     - met2
     - tracks of channel 2
   * - GS
     - met2
     - track of channel 3

Extracted netlist
-----------------

The netlist that Magic extracted in the signoff run of commit 24da5a3 holds
16,728 wiring resistors and 2,727 fF of wiring capacitance. The nine
extractions of the same layout that the wiring study made held 16,716 to
16,731 resistors. Commit c2d3786 had 33,077 and the first cell 15,094. The
table gives the wiring capacitance of IN and S in the netlist of the signoff
run.

.. list-table::
   :header-rows: 1

   * - Wiring capacitance
     - fF
   * - IN to VSS
     - 124
   * - S to VSS
     - 104
   * - S to D2
     - 25
   * - S to X
     - 22
   * - S to VB1
     - 10
   * - IN or S to OUT
     - under 0.1, none extracted
   * - IN to S
     - 1,205, across Cin and added to it

IN and S together carry about 0.30 pF to other nets and under 0.1 fF to OUT,
within the 0.4 pF and 5 fF of rule 2 of *lansize architecture*, section
Revision of the cell after extraction.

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
   * - supply
     - .op at VDD 1.62, 1.8 and 1.98 V, with EN and GS at VDD
     - idd_low_ma, idd_nominal_ma and idd_high_ma; idd_spread_pct, the
       greatest less the least current against the current at 1.8 V;
       vs_spread_mv; vb1_headroom_v, 1.62 V less VB1 at 1.62 V

The noise figure is referred to a source at 290 K at every corner. The source
resistor has `noisy=0`, so the output noise leaves it out, and
F = 1 + Nout / (4 k 290 Rs abs(H)^2) with H = v(OUT)/v(SRC) from the same
circuit. An instance `temp=16.85` on the source resistor is not used, because
in this ngspice its noise came out at 317 K. The test tests/nf.test runs the
noise bench's own control block on a matched 50 ohm shunt resistor at 100 C,
which must read 3.59 dB (F = 1 + 373.15/290) within 0.02 dB.
tests/bench.test runs the control blocks of the ac and off benches on known
loads in the same way: a 100 ohm input must read an S11 of -9.542 dB, an
output of twice the input a gain of 6.021 dB, and 500 ohm with 1 pF across it
an off-state resistance of 0.5 kohm. tests/supply.test runs the supply bench's
control block on stand-ins of known current: a 1 kohm resistor must read a
spread of 20 percent, currents that rise and fall between the same ends must
read the same 30 percent, spreads of 5.1 and 4.9 percent and headroom of 0.19
and 0.21 V must fall on either side of the rows' bounds, and a cell without S or
without any supply current must fail the run.

The configuration selects ngspice's KLU solver, which runs the extracted cell
about four times faster than the sparse solver. ngspice has no noise analysis
under KLU, so the noise bench returns to the sparse solver. The op, ac and
noise benches start from a .nodeset near the enabled operating point, which
spares ngspice its gmin stepping on the extracted cell.

Figures
=======

Every figure below is from run R-final, one whole `signoff run
signoff/lna.toml` on commit 91d2a77, whose cell is that of commit dcad009,
which the sizing engine sized with the drawn wiring and its search (*Sizing
engine*, Search). It has 176 fingers of M2, 60 of M2C and 15 of M3, and RF of
5.1 um. The figures are those of the netlist that Magic extracted with wiring
resistance and capacitance and with the cell's own bias. drc, lvs, pex and
lock passed. Every binding row was met at the eleven corners and over the 40
mismatch samples. Run R-search, the whole run of commit dcad009, judged the
same cell at ten corners, without ss_cold_passives_low, and gave R-final's
figures at each of them to the digits printed here. The
project's rows idd_supply and vb1_headroom were missed as listed on
signoff/pending (Supply, under Bias). The faults check caught six of its eight
entries (*Sizing engine*, Planted faults). The extracted netlist held 15,492
wiring resistors (15,519 in R-search) and 2,730 fF of wiring capacitance.
R-final took 4 min 58 s of wall time and 30.9 CPU-minutes (user 29 min 36 s
and sys 1 min 18 s) on 8 cores, while other runs shared the machine, and
R-search 7 min 50 s and 34.2 CPU-minutes.

The cell before it, of commit 7e98712, with 184 fingers of M2, 62 of M2C, 14 of
M3 and RF of 4.2 um, was judged in run R-supply, the whole run of commit
12cf21b. There it met every binding row with 16.75 dB of gain, 4.89 dB of noise
figure at ff_hot_low_supply, -11.43 dB of S11 at ff_cold and 5.68 mA at
ss_hot_passives_low. The sections that follow name R-supply, or an earlier run,
where their figures are of an earlier cell. Run R-faults, the whole run of
commit 9fd7711, drew that cell with every use named after its device, and its
figures agreed with R-supply's to the digits printed except mu (1.357) and
rin_off (7.74 kohm).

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
     - ff_hot_low_supply
     - 16.87 dB
     - 2.87 dB
   * - nf
     - at most 5.0 dB
     - ff_hot_low_supply
     - 4.89 dB
     - 0.11 dB
   * - s11
     - at most -10 dB
     - ss_hot
     - -11.21 dB
     - 1.21 dB
   * - idd
     - at most 6 mA
     - ss_hot_passives_low
     - 5.56 mA
     - 0.44 mA
   * - mu
     - at least 1
     - ss_hot
     - 1.355
     - 0.355
   * - area
     - at most 20,000 um2
     - the cell
     - 19,463 um2
     - 537 um2
   * - gain_mc
     - at least 14 dB
     - tt, sample 10
     - 19.34 dB
     - 5.34 dB
   * - nf_mc
     - at most 5.0 dB
     - tt, sample 35
     - 3.79 dB
     - 1.21 dB
   * - s11_mc
     - at most -10 dB
     - tt, sample 6
     - -13.91 dB
     - 3.91 dB
   * - idd_mc
     - at most 6 mA
     - tt, sample 3
     - 5.14 mA
     - 0.86 mA
   * - mu_mc
     - at least 1
     - tt, sample 6
     - 1.374
     - 0.374
   * - rin_off
     - at least 2 kohm
     - ss_hot
     - 8.07 kohm
     - 6.07 kohm
   * - sp_port_bias
     - at most 10 mV
     - every corner
     - 0 mV
     - 10 mV
   * - idd_supply
     - at most 5 percent
     - ss_cold_passives_low
     - 83.0 percent
     - missed
   * - vb1_headroom
     - at least 0.2 V
     - ss_cold_passives_low
     - 0.090 V
     - missed

The off bench holds VDD at 0 V, so the row rin_off carries a reason for the
corner ff_hot_low_supply, whose supply does not apply to it. The margin of the
noise figure at 1.8 V is 0.40 dB (4.60 dB at ff_hot), and the 0.11 dB above is
that of ff at 100 C and 1.62 V. The cell of R-supply had the same two figures.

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
     - S11, low gain (dB)
     - Idd with EN and GS low (uA)
   * - tt
     - 20.20
     - 3.59
     - -14.09
     - 4.65
     - 4.56
     - -11.91
     - 0.001
   * - tt_cold
     - 21.55
     - 2.79
     - -13.22
     - 4.29
     - 4.78
     - -13.42
     - 0.0002
   * - tt_hot
     - 18.79
     - 4.49
     - -12.41
     - 4.86
     - 4.16
     - -10.31
     - 0.059
   * - ss_cold
     - 21.28
     - 2.92
     - -15.29
     - 3.66
     - 4.68
     - -12.44
     - 0.0002
   * - ss_hot
     - 18.88
     - 4.55
     - -11.21
     - 4.36
     - 4.28
     - -9.63
     - 0.015
   * - ff_cold
     - 21.17
     - 2.81
     - -11.60
     - 4.95
     - 4.68
     - -14.14
     - 0.0003
   * - ff_hot
     - 17.93
     - 4.60
     - -12.47
     - 5.40
     - 3.80
     - -10.92
     - 0.27
   * - ss_hot_passives_low
     - 19.15
     - 4.51
     - -13.00
     - 5.56
     - 4.37
     - -12.12
     - 0.015
   * - ff_cold_passives_high
     - 20.88
     - 2.85
     - -14.44
     - 3.75
     - 4.60
     - -11.24
     - 0.0003
   * - ss_cold_passives_low
     - 21.29
     - 2.97
     - -11.23
     - 4.56
     - 4.89
     - -14.04
     - 0.0002
   * - ff_hot_low_supply
     - 16.87
     - 4.89
     - -11.95
     - 4.59
     - 3.72
     - -10.21
     - 0.24

Gain is the least value of v(OUT)/v(IN) and S11 the greatest value, both over
0.3 to 1.0 GHz. The noise figure is at 0.9 GHz. The mismatch rows ran 40
samples at tt with signoff's fixed seeds, from 4.18 to 5.14 mA, 19.34 to
20.86 dB, 3.44 to 3.79 dB, -14.27 to -13.91 dB and mu 1.374 to 1.383. The
noise measure, a stretch row without a limit, reads 2.83 to 5.22 dB.

The stretch rows gain_step (3.72 to 4.89 dB against 5.5 to 6.5 dB) and
s11_low_gain (-14.14 to -9.63 dB against -10 dB, missed at ss_hot) are missed,
as listed under lansize:bench:gain_step on signoff/pending. The causes are
given under Gain step.

Input match
-----------

S11 meets its row at every corner and in every mismatch sample. In run
R-supply the worst figure, -11.43 dB at ff_cold, lies at the band's low edge,
and ss_hot gives -11.62 dB at the top of the band (in commit 24da5a3 the worst
was -10.72 dB at ss_hot, at the top). Since the input
plates stand over the substrate alone, IN and S carry about 0.30 pF to other
nets (Extracted netlist, under Layout). In the first cell IN alone carried 755
fF to nets other than S (324 fF of it to VSS, 66 fF to VDD, 53 fF to OUT and 48
fF to P), and 884 fF at commit 305070a, before the tracks under the plates were
taken off met2. The table gives ngspice runs of the ac and noise benches'
analyses at ff_hot on the extracted netlists of those two commits, with parts
of the wiring capacitance removed or moved. These runs led to the revision.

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

A capacitance to ground costs about the same noise figure on either plate of
Cin, which is about 6.5 ohm at 0.9 GHz. With lumped capacitors added to the
schematic of commit c2d3786 (`signoff sim --schematic --samples 0`), 0.75 pF
from IN to VSS gives NF 4.241 dB and S11 -9.84 dB at ff_hot, and 0.75 pF from
S to VSS 4.288 dB and -9.57 dB, so the two plates lie 0.05 dB apart in noise
figure. 53 fF from IN to OUT costs S11 (-10.43 dB) without noise. The 0.5 dB
between the last two rows of the table is therefore not the cost of the plate
side.

At 0.3 GHz the cap-low corners are held by the reactance of Cin. With 16
stacked plates the extracted low edge of commit 24da5a3 is -11.09 dB at ff_hot,
the worst corner there (Band edges, under Revision after extraction).

Crossings
---------

The shortest benches were run once on the extracted cell of commit 3969988 at
the crossings of the specification's ranges, in run R-cross (`make crossings`
on commit 388ba21, whose cell and layout are those of 3969988, op, ac, noise and
sp at the fourteen corners that signoff/lna.toml and
signoff/lna.crossings.toml then held). Four crossings of passives against
transistors were run, ss with res and cap low and ff with res and cap high,
each at -40 and 100 C. Three of them hold every binding row and are corners of
signoff/lna.toml (ss_hot_passives_low, ff_cold_passives_high and
ss_cold_passives_low). ff at 100 C with res and cap high fails the S11 row and
stays in signoff/lna.crossings.toml. ff, 100 C and 1.62 V holds every binding
row and is the corner ff_hot_low_supply. ss, -40 C and 1.62 V misses the noise
figure and stays in signoff/lna.crossings.toml. ss at 100 C and 1.62 V, with
res and cap high, fails the noise figure and S11 rows as well. It is not a
corner of signoff/lna.toml. At 1.98 V the supply-current row, which is
specified at 1.8 V, is measured and not judged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Idd (mA)
     - Gain (dB)
     - S11 (dB)
     - NF (dB)
     - State
   * - ss, -40 C, 1.62 V, res and cap high
     - 2.07
     - 17.17
     - -11.95
     - 5.23
     - misses NF
   * - ff, 100 C, 1.62 V, res and cap low
     - 4.59
     - 16.87
     - -11.95
     - 4.89
     - holds, corner ff_hot_low_supply
   * - ss, 100 C, 1.8 V, res and cap low
     - 5.56
     - 19.15
     - -13.00
     - 4.51
     - holds, corner ss_hot_passives_low
   * - ss, -40 C, 1.8 V, res and cap low
     - 4.56
     - 21.29
     - -11.23
     - 2.97
     - holds, corner ss_cold_passives_low
   * - ff, -40 C, 1.8 V, res and cap high
     - 3.75
     - 20.88
     - -14.44
     - 2.85
     - holds, corner ff_cold_passives_high
   * - ff, 100 C, 1.8 V, res and cap high
     - 4.11
     - 17.48
     - -9.51
     - 4.71
     - misses S11
   * - ff, -40 C, 1.98 V, res and cap low
     - 5.88
     - 22.14
     - -11.04
     - 2.63
     - holds the gain, NF and S11 rows

At ss, -40 C and 1.62 V, VB1 needs 1.52 V, so MP3 is left 0.10 V and runs in
triode, and the supply current falls to 2.07 mA against 3.66 mA at 1.8 V. The
noise figure then misses by 0.23 dB. The causes and the attempts at more
headroom are given under Supply.

At ff, 100 C and 1.8 V with res and cap high, S11 is worst at 1.0 GHz, where
the input reads 75 - j36 ohm. Every bias current follows the reference, a
gate-source voltage across RR, and M1 carries V(S) over RB, so the input
conductance falls as the resistors rise. At ff and 100 C the resistors of res
high read 1.33 times those of res low, and the replica current falls from 70.1
to 51.1 uA on the schematic. The kit narrows its poly resistors with the poly
CD of ff, which puts RR at 17.0 kohm in the kit tables of the crossing against
15.9 kohm at ss_hot (README, Kit tables). With the kit tables of the crossing, the sizing engine predicts
-9.88 dB there. Three attempts are recorded in doc/attempts, named after row
s11 at this crossing: more of the match in M1 and RF, sized by the engine,
held the row by 0.05 dB with 0.05 dB of noise figure left at
ff_hot_low_supply, and two references with other trends in process and
temperature missed other rows. None was kept, and the case is listed on
signoff/pending.

Revision after extraction
=========================

Commit 24da5a3 revises the floor plan so that the extracted cell meets S11 and
holds its noise figure with margin. It answers findings 19 to 21 of *Design
review of the lansize plan*, section Review of the revision after extraction,
under the rules of *lansize architecture*, section Revision of the cell after
extraction. The per-corner figures of this section come from three runs on
commit 24da5a3.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - R-full
     - `signoff run signoff/lna.toml`
   * - R-ext
     - `signoff sim signoff/lna.toml noise ac --corner C --samples 0` at each
       of the nine corners, on the extracted cell (the same figures as R-full)
   * - R-sch
     - the same with `--schematic`, on the schematic with the engine's ad, as,
       pd and ps

Schematic against extracted
---------------------------

Gain is the least over 0.3 to 1.0 GHz, NF is at 0.9 GHz and S11 is the
greatest over the band. A negative S11 loss means that the extracted S11 is
the better one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, R-sch (dB)
     - Gain, R-ext (dB)
     - Gain lost (dB)
     - NF, R-sch (dB)
     - NF, R-ext (dB)
     - NF added (dB)
     - S11, R-sch (dB)
     - S11, R-ext (dB)
     - S11 lost (dB)
   * - tt
     - 21.32
     - 18.97
     - 2.35
     - 3.160
     - 3.691
     - 0.53
     - -13.21
     - -13.06
     - 0.15
   * - tt_cold
     - 22.57
     - 20.02
     - 2.55
     - 2.455
     - 2.900
     - 0.44
     - -12.88
     - -13.70
     - -0.82
   * - tt_hot
     - 19.91
     - 17.76
     - 2.15
     - 3.989
     - 4.589
     - 0.60
     - -12.54
     - -11.05
     - 1.49
   * - ss_cold
     - 22.62
     - 19.55
     - 3.07
     - 2.758
     - 3.218
     - 0.46
     - -14.38
     - -13.75
     - 0.63
   * - ss_hot
     - 20.57
     - 17.91
     - 2.66
     - 4.067
     - 4.701
     - 0.63
     - -13.62
     - -10.72
     - 2.90
   * - ff_cold
     - 21.76
     - 19.78
     - 1.98
     - 2.380
     - 2.837
     - 0.46
     - -11.47
     - -12.26
     - -0.80
   * - ff_hot
     - 18.62
     - 16.83
     - 1.79
     - 4.071
     - 4.659
     - 0.59
     - -11.43
     - -10.91
     - 0.52
   * - ss_hot_passives_low
     - 20.16
     - 17.99
     - 2.18
     - 4.080
     - 4.671
     - 0.59
     - -12.42
     - -13.13
     - -0.71
   * - ff_cold_passives_high
     - 22.51
     - 19.85
     - 2.66
     - 2.369
     - 2.841
     - 0.47
     - -13.73
     - -12.38
     - 1.35

The plan asks the extracted cell to lose at most 0.3 dB of noise figure,
1.5 dB of gain and 1 dB of S11 against this schematic at every corner. The
noise-figure aim is missed at every corner (0.44 to 0.63 dB), and so is the
gain aim (1.79 to 3.07 dB). The S11 aim is met at six corners and missed at
tt_hot (1.49 dB), ss_hot (2.90 dB) and ff_cold_passives_high (1.35 dB). The
binding rows hold all the same, the noise figure by 0.30 dB at ss_hot.

Band edges
----------

S11 at the two band edges comes from the ac bench's decks of R-sch and R-ext,
run again by ngspice with two added measurements.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.3 GHz, R-sch (dB)
     - 0.3 GHz, R-ext (dB)
     - 1.0 GHz, R-sch (dB)
     - 1.0 GHz, R-ext (dB)
   * - tt
     - -13.20
     - -13.45
     - -16.46
     - -13.06
   * - tt_cold
     - -12.88
     - -13.70
     - -18.61
     - -14.85
   * - tt_hot
     - -12.54
     - -12.30
     - -13.56
     - -11.05
   * - ss_cold
     - -14.38
     - -15.30
     - -18.94
     - -13.66
   * - ss_hot
     - -13.61
     - -13.23
     - -13.62
     - -10.70
   * - ff_cold
     - -11.46
     - -12.26
     - -16.99
     - -15.16
   * - ff_hot
     - -11.40
     - -11.09
     - -12.94
     - -10.86
   * - ss_hot_passives_low
     - -12.42
     - -13.12
     - -17.99
     - -14.38
   * - ff_cold_passives_high
     - -13.74
     - -13.55
     - -15.85
     - -12.40

On the schematic the worst S11 lies at 0.3 GHz at every corner but ss_hot,
where the two edges are equal. After extraction the worst lies at 1.0 GHz at
the hot corners. The extracted gain at ss_hot falls by 3.5 dB from 0.3 to
1.0 GHz (21.40 to 17.90 dB), against 1.6 dB on the schematic (22.10 to
20.51 dB), because the wiring capacitance of X, G3, OUT and S lowers the poles
at X and OUT.

Wiring cost
-----------

Runs of the ac bench's deck at ss_hot, outside the project's commands, took
the wiring of one net out of a copy of the extracted netlist with a script, its
resistance and capacitance together. The reference row is of the floor plan of
attempt 3 below, and the netlist of commit 24da5a3 gives the same within
0.2 dB.

.. list-table::
   :header-rows: 1

   * - Wiring removed
     - Least gain (dB)
     - Worst S11 (dB)
   * - none
     - 17.91
     - -10.49
   * - every net
     - 20.50
     - -13.41
   * - VSS
     - 19.29
     - -12.16
   * - S
     - 18.30
     - -11.75
   * - X
     - 18.51
     - -11.04
   * - G3
     - 18.55
     - -10.60
   * - OUT
     - 18.52
     - -10.30

The capacitance dominates. Removing every wiring capacitor gives 19.98 dB and
-12.42 dB, and every wiring resistor 18.43 dB and -11.22 dB. Of single pairs
of nets, S to VSS costs 0.40 dB of S11, IN to VSS 0.31 dB and S to X 0.30 dB,
and G3 to OUT 0.35 dB of gain, as a Miller capacitance across M3.

Wiring of each net
------------------

`bin/lansize wiring signoff/lna.toml` on commit 24da5a3 extracted the cell
again at each of the nine corners and ran the noise and ac benches with the
wiring of one net, or of all nets, taken out of the extracted netlist (README,
Wiring). The table gives the change of the noise figure at 0.9 GHz, the
stripped netlist's figure less the extracted one, so a negative change is what
that wiring costs. The extracted figures of the study are those of R-ext.

.. list-table::
   :header-rows: 1

   * - Net
     - tt
     - tt_cold
     - tt_hot
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_hot_passives_low
     - ff_cold_passives_high
   * - IN
     - -0.019
     - -0.017
     - -0.021
     - -0.018
     - -0.020
     - -0.017
     - -0.023
     - -0.021
     - -0.016
   * - S
     - -0.233
     - -0.205
     - -0.250
     - -0.189
     - -0.234
     - -0.219
     - -0.259
     - -0.251
     - -0.200
   * - X
     - -0.069
     - -0.049
     - -0.089
     - -0.049
     - -0.118
     - -0.038
     - -0.058
     - -0.071
     - -0.063
   * - G3
     - -0.090
     - -0.061
     - -0.117
     - -0.049
     - -0.132
     - -0.067
     - -0.102
     - -0.107
     - -0.075
   * - D2
     - -0.006
     - -0.009
     - -0.005
     - -0.008
     - +0.002
     - -0.011
     - -0.012
     - -0.007
     - -0.007
   * - OUT
     - -0.041
     - -0.027
     - -0.056
     - -0.021
     - -0.062
     - -0.031
     - -0.052
     - -0.047
     - -0.035
   * - VB1
     - -0.062
     - -0.068
     - -0.061
     - -0.113
     - -0.085
     - -0.044
     - -0.042
     - -0.061
     - -0.072
   * - VB3
     - -0.000
     - -0.000
     - -0.000
     - -0.001
     - -0.001
     - +0.000
     - +0.000
     - +0.000
     - -0.001
   * - VDD
     - -0.046
     - -0.046
     - -0.048
     - -0.058
     - -0.048
     - -0.043
     - -0.053
     - -0.056
     - -0.038
   * - VSS
     - -0.181
     - -0.126
     - -0.222
     - -0.106
     - -0.231
     - -0.148
     - -0.217
     - -0.216
     - -0.150
   * - P
     - -0.000
     - -0.000
     - -0.000
     - -0.000
     - -0.000
     - -0.000
     - -0.000
     - -0.000
     - -0.000
   * - Q
     - -0.000
     - -0.000
     - -0.001
     - -0.000
     - -0.001
     - -0.000
     - -0.000
     - -0.001
     - -0.000
   * - F
     - -0.003
     - -0.003
     - -0.003
     - -0.005
     - -0.004
     - -0.002
     - -0.003
     - -0.003
     - -0.003
   * - SB
     - +0.024
     - +0.029
     - +0.021
     - +0.032
     - +0.019
     - +0.027
     - +0.025
     - +0.028
     - +0.020
   * - all nets
     - -0.527
     - -0.442
     - -0.595
     - -0.458
     - -0.625
     - -0.456
     - -0.585
     - -0.587
     - -0.469

No single net's wiring costs more than 0.3 dB of noise figure at any corner.
The largest are S (0.259 dB at ff_hot), VSS (0.231 dB at ss_hot), G3 (0.132 dB
at ss_hot), X (0.118 dB at ss_hot) and VB1 (0.113 dB at ss_cold). The wiring of
all nets together costs 0.44 to 0.63 dB (0.625 dB at ss_hot), more than 0.3 dB
at every corner. Rule 3 of *lansize architecture*, section Revision of the cell
after extraction, is therefore met net by net and missed for the whole cell. In
the study as well, VSS costs the most gain and S11, up to 1.52 dB of gain and
2.20 dB of S11 at ss_cold.

Attempts
--------

The floor plan and the match were taken through the attempts below. The
figures are the worst over the nine corners on the extracted cell, except in
the last four rows.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Resistors
     - Area (um2)
     - Least gain (dB)
     - Worst NF (dB)
     - Worst S11 (dB)
     - Idd
     - Commit
   * - 1
     - stacked input plates (8 positions of cap_mim_m3_1 under cap_mim_m3_2,
       S on the shared met4) in a block south of the rows, and no plate over
       the rows; MOS decoupling and a cap_mim_m3_1 Cc3 in the rows
     - 17,278
     - 23,888, over the area row
     - 16.84, ff_hot
     - 4.71, ss_hot
     - -10.55, ff_hot
     - 4.54 mA at tt
     - not committed
   * - 2
     - Cc3 and the bias decoupling as cap_mim_m3_2 plates over the rows;
       tracks 0.2 um apart, channel gap 1.4 um, bias tracks 0.4 um; RR turned
       on its side; MST and RST moved to the middle row
     - 17,902
     - 19,463
     - 16.66, ff_hot
     - 4.71, ss_hot
     - -10.28, ss_hot
     - not measured, op bench not run
     - not committed
   * - 3
     - met3 VSS rail over the first channel with met3 risers at both sides;
       source and drain bars fill every finger; every gate bar doubled on
       met2; full-width gate straps
     - 19,542
     - 19,463
     - 16.84, ff_hot
     - 4.66, ss_hot
     - -10.50, ss_hot
     - not measured
     - not committed
   * - 4
     - narrow gate straps of M2, whose gate is S, again; VSS rail broken over
       the drops of S (S to VSS from 128 to 104 fF)
     - 16,716
     - 19,463
     - 16.86, ff_hot
     - 4.68, ss_hot
     - -10.61, ss_hot
     - not measured
     - not committed
   * - 5
     - the engine's netlist with junction areas and MIM decoupling (RF L 4.4
       to 4.2 um, Rb 5.1 to 5.0 um) on the floor plan of 4
     - 16,718 to 16,731
     - 19,463
     - 16.83, ff_hot
     - 4.70, ss_hot
     - -10.72, ss_hot
     - 5.41 mA at ff_hot, 4.47 mA at tt
     - 24da5a3
   * - match
     - feedback share raised from 0.29 to 0.33 and 0.36 in the engine, to
       centre the match higher, toward 1.0 GHz
     - 
     - 
     - 
     - 
     - 
     - refused by the engine: the least current that holds the NF is 5.97 mA
       at ff_hot, above 5.80 mA (6 mA less the margin)
     - not committed
   * - RF -20 %
     - schematic study, `signoff sim --schematic` at the nine corners in a
       copy of the project
     - 
     - 
     - 
     - 0.01 dB worse
     - 0.84 dB better at 1.0 GHz, 0.3 GHz kept
     - 0.12 mA more at tt
     - not committed
   * - RF -40 %
     - as above
     - 
     - 
     - 
     - 
     - 2.1 dB better at 1.0 GHz, 0.3 dB worse at 0.3 GHz
     - 5.95 mA worst
     - not committed
   * - M2 at L 0.25 um
     - as above
     - 
     - 
     - 
     - 4.57 at the same current
     - -10.7 at 1.0 GHz, worse
     - 
     - not committed

The resistor counts are those of the attempts' own extractions. Magic's
count moves by a few resistors from one extraction of the same layout to the
next (16,716 to 16,731 over the extractions of 24da5a3 in its runs). The larger gate of M2 at L 0.25 um adds capacitance at S, so the
length of M2 is not a candidate, and the feedback share costs current that the
engine's margin does not allow.

Centring of the match
---------------------

The plan centres S11 to -12 dB or better at 1.0 GHz on the schematic. R-sch
holds -12.94 dB or better there at every corner (ff_hot the worst), so that
aim is met without a change. The two candidates that the plan names for the
top of the band were tried all the same. A smaller RF raises the feedback
share, and RF 20 percent smaller buys 0.84 dB at 1.0 GHz for 0.12 mA more at
tt. The engine refused a share of 0.33 or 0.36, because the least current that
then holds the noise figure, 5.97 mA at ff_hot, lies above its limit of
5.80 mA (6 mA less its margin). A longer M2 worsens both S11 and the noise
figure. Nothing was changed. The extracted cell thus gives up S11 margin at
1.0 GHz (0.72 dB at ss_hot) and keeps the supply-current margin (0.59 mA at
ff_hot) and the noise figure's 0.30 dB.

Review findings
---------------

.. list-table::
   :header-rows: 1

   * - Finding
     - Answer in commit 24da5a3
     - Result
   * - 19, S11 at 0.3 GHz cannot be centred to -12 dB
     - 16 stacked plates, more than the 15 single plates that the area row
       allowed; the low edge held by keeping the parasitics of IN and S small,
       with the plates south of the rows over the substrate alone; centring
       to -12 dB applied at 1.0 GHz
     - s11 met at the nine corners, -10.72 dB at ss_hot; extracted 0.3 GHz
       edge -11.09 dB at ff_hot
   * - 20, extraction windows and junction areas
     - the engine writes ad, as, pd and ps of the drawn fingers; one window
       for all the wiring of every net, measured by the per-corner table
     - the junctions cost the schematic 0.38 dB of gain at tt (21.70 to
       21.32 dB), 0.48 dB at ss_cold and 0.30 dB at ff_hot (*Sizing engine*,
       section Junctions); the window is missed, with 0.44 to 0.63 dB of NF
       added and 1.79 to 3.07 dB of gain lost
   * - 21, CI budget
     - half the extracted netlist of commit c2d3786
     - 16,728 resistors against 33,077; R-full took 28.6 CPU-minutes against
       79
