=============
Design review
=============

Cases raised against the plan and how the project answers each. Findings 1 to
12 of the first review are answered under First review, findings 13 to 16,
from its section Review of the cell as built, under Cell as built, and findings
17 to 21, from its section Review of the revision after extraction, under
Revision after extraction, together with the project's own case of S11 lost
after extraction. Findings 19 to 21 are answered by the revised cell of commit
24da5a3, and findings 17 and 18 by commit 7e98712, which takes M1 and its
replica as lvt devices.

First review
============

The first review is *Design review of the lansize plan*. Its findings 1 to 12
come from schematic models of the plan's paper budget, run in ngspice with the
kit's models, ideal bias sources and ideal passives, and without layout. The
plan was mended for each of them (*lansize architecture*). The table below
gives the answer of this project, that is, what its cell, benches and tests
contain now.

The lna cell has EN and GS ports and its own bias. EN low takes VB1 and VB3 to
VSS, turns off the bias mirror and its start-up, and opens two nfet switches,
one in the return of Rb and one in series with RF at its S end. GS high
selects the full gain. GS low closes an nfet switch that grounds an
accumulation capacitor and a resistor, which lie in series across OUT. The op
bench reports as idd_ma the greater supply current of the two GS settings and
prints idd_off_ua with EN and GS low. The ac bench prints gain_step_db and
s11_low_max_db beside the figures of the full setting. The design note of the
lna cell gives the figures of the signoff run of commit c209f03, and those of
the revised cells of commits 24da5a3 and 7e98712 are under Revision after
extraction.

Where a row covers a finding, the table names the row and its bench. The rows
are those of the lna configuration, whose limits are the specification's. The
binding rows gain, nf, s11 and idd are judged at eleven corners, tt, tt_cold,
tt_hot, ss_cold, ss_hot, ff_cold, ff_hot, three crossings of passives against
transistors (ss_hot_passives_low, ff_cold_passives_high and, since run R-cross,
ss_cold_passives_low) and, since commit 7e98712, ff_hot_low_supply (ff, 100 C,
1.62 V). Runs before those crossings became corners judged the first seven
only, runs before commit 7e98712 the first nine, and runs before R-cross ten. The mismatch rows gain_mc, nf_mc, s11_mc, idd_mc and
mu_mc are judged over 40 samples at tt.
A finding with nothing built to cover it is open, and the table names the row
of the pending list that holds it.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - 1
     - The plan's budget gave a noise figure of 3.2 dB at tt. At its currents
       the schematic model gave 5.3 to 6.2 dB at tt and 7.2 to 7.5 dB at the
       100 C corners, because the kit's gamma is 1.6 to 1.8 at L = 0.15 um,
       flicker noise adds to the noise of M2 at 0.9 GHz, and the term of M2 is
       4·gamma2·gm2/(Rs·G²), not gamma2/(gm2·Rs).
     - high
     - The noise figure is taken from simulation of the cell, not from the
       budget, and the noise bench's .noise run uses the kit's own noise
       models, flicker included. The core of the first cell was sized on its
       extracted netlist. The sizing engine uses the corrected equation, with
       gamma and flicker from the kit tables (*Sizing engine*, Equations).
     - Row nf (noise bench, 0.9 GHz) at every corner, and nf_mc. The engine's
       noise prediction is set beside the extracted cell in *Sizing engine*,
       Predictions against the extracted cell.
   * - 2
     - The plan's gain formula left out ro2, ro3 and the drain capacitance at
       OUT. It gave 21.7 dB at 1 GHz where the schematic gave 16.9 dB, and one
       model gave 11.2 dB at ff, 100 C.
     - high
     - M2 is cascoded by M2C, whose gate shares VB1 with M1, so ro2 no longer
       loads OUT. The gain is judged by simulation with the 200 fF load, and
       the extracted netlist that signoff judges carries every drain and
       wiring capacitance at OUT.
       In the cell the series path of the gain step also loads OUT in
       the full setting, and the same row judges it.
     - Row gain (ac bench, gain_min_db over 0.3 to 1.0 GHz) at every corner,
       ff_hot included, and gain_mc. The engine's gain prediction is set
       beside the extracted cell in *Sizing engine*, Predictions against the
       extracted cell.
   * - 3
     - 18 pF is -j29.5 ohm at 0.3 GHz, so S11 is -11.0 dB with an ideal 50 ohm
       real part and -10.05 dB at the cap-low corner. With the Cc2 path the
       schematic gave -8.0 to -9.6 dB at 0.3 GHz.
     - high
     - Cin was 15 MIM plates of 30 by 30 um, 27.3 pF, up to commit c2d3786.
       Since commit 24da5a3 it is 16 plates in 8 stacked pairs (finding 19).
       Cc2 is left out, because the gate of M2 is DC-coupled to S.
     - Row s11 (ac bench, s11_max_db over 0.3 to 1.0 GHz with the 200 fF load)
       at every corner, whose ff corners have cap low, and s11_mc. The
       stretch row s11_low_gain judges the low setting. Test bench-1.1 runs
       the ac bench's S11 formula on a 100 ohm load. Since commit dcad009
       the engine predicts S11 with the drawn wiring at IN and S, within
       0.63 dB of the extracted cell at every corner of run R-search
       (*Sizing engine*, Predictions against the extracted cell).
   * - 4
     - A 30 by 30 um plate of the kit's generator takes 33.1 by 31.6 um, so
       the MIM gives 1.74 fF/um2 of footprint, not 2. With S11 fixed, 20
       plates needed 20,545 um2 before the guard ring.
     - high
     - The area is measured on the drawn cell, not estimated from a density.
       In the first cell the 15 plates of Cin and the one of Cc3 formed a
       4 by 4 array over the whole cell, with every device and resistor under
       it. Since commit 24da5a3 the input plates stand in a block of their own
       south of the device rows, and Cc3 and the decoupling of VB1 and VB3 are
       cap_mim_m3_2 plates over the rows.
     - Row area (lna.area_um2) on the drawn cell, 19,463 um2 at commit
       24da5a3. Tests engine-2.5, engine-2.7 and engine-2.8 hold the
       engine's area estimate to 5 percent of three drawn cells (*Sizing
       engine*, Other specs).
   * - 5
     - With the bias off, the self-biased M2 still drew 2.4 to 3.5 mA through
       RL and RF. A harvester at -10 dBm delivers under 56 uA at 1.8 V, so
       power-good would never rise.
     - high
     - EN low takes VB1 and VB3 to VSS, which turns off M1, the cascode M2C
       and with it the branch of M2, and M3. It also turns off the bias mirror
       and its start-up, and opens the switches in the return of Rb and in
       series with RF.
     - Op bench, idd_off_ua with EN and GS low, reported by the stretch row
       idd_off, for which the specification gives no limit. The enable
       bench, which starts from EN low with the sequencer co-simulated
       (stretch row settle), is open, as lansize:sequencer:cosim.
   * - 6
     - The sequencer asserts the gain-step bit at ready, and GS high selected
       the low gain, so the LNA would run 6 dB down after start-up. A switched
       resistor across RL would also draw about 5.7 mA more and fail the idd
       row.
     - high
     - GS high selects the full gain. The step is made by a capacitor and a
       resistor in series across OUT, so it adds no DC path. The ac and noise
       benches hold EN and GS high for the binding rows.
     - Row idd on the op bench's idd_ma, the greater current of the two GS
       settings. Stretch rows gain_step (ac bench, gain_step_db at 0.9 GHz,
       5.5 to 6.5 dB) and s11_low_gain (ac bench, s11_low_max_db). The check
       of GS at ready in co-simulation is open, as lansize:sequencer:verilog
       and lansize:sequencer:cosim.
   * - 7
     - A source resistor at temp=16.85 is not at 290 K in this ngspice. Its
       noise came out at 317 K at -40, 27 and 100 C, so a true 5.27 dB read as
       5.00 dB.
     - high
     - The noise bench gives its source resistor noisy=0, sets no instance
       temperature, and computes F = 1 + Nout/(4k·290·Rs·abs(H)²) from the
       same run.
     - Test nf-1.1 runs the noise bench's own control block on a matched
       50 ohm shunt resistor at 100 C, which must read 3.59 dB within 0.02 dB
       (F = 1 + 373.15/290).
   * - 8
     - In the review's sp bench, a 50 ohm port 2 on the DC-coupled OUT pulled
       M2 off.
       V(OUT) fell from 0.79 to 0.25 V and S21 at 1 GHz was -6.7 dB, so mu and
       noise measure were judged on a dead amplifier.
     - high
     - Port 2 of the sp bench is coupled to OUT through a 1 mF bench
       capacitor. The bench solves the operating point twice, first with
       port 2 lifted off by a 1 Tohm resistor (the op bench's fixture) and
       then as the sp analysis sees it, and prints the shift of V(OUT) as
       vout_shift_mv. Above 10 mV the bench leaves the sp analysis out, and
       the stability step prints no figure, so the shift fails its row and
       mu, mu_mc and noise_measure have no value.
     - Row sp_port_bias (sp bench, vout_shift_mv at most 10 mV) at every
       corner, and the planted fault sp_port2_dc, which couples port 2 for DC
       and must fail that row. Tests sp-1.2 and sp-1.3 put a DC path of 9.5
       and 10.5 mV on a stand-in cell, sp-1.4 and sp-1.5 stop the stability
       step on a missing log or shift, and sp-2.1 holds the reference to the
       op bench's vout_v at tt. Rows mu and mu_mc are met after extraction
       (*Stability and two-port noise*, Results).
   * - 9
     - Two planted faults cannot fail the rows named for them without a
       weaker design. RF halved lowered the gain by about 1 dB only, and M1 at
       a quarter width lowered the noise figure slightly, because the noise of
       M1 cancels whatever gm1 is. S11 did fail with M1 at a quarter width.
     - high
     - Both faults are patches of the netlist, with an entry for each pair of
       fault and row in signoff/lna.toml. The engine predicts each faulted
       figure on its schematic network, and the faulted cell is drawn again,
       extracted and run at the ten corners (*Sizing engine*, Planted faults).
       The design is not moved toward a limit to catch either fault.
     - Partly fixed in run R-faults (commit 9fd7711). M1 at a quarter fails
       the nf row (7.13 dB at ss_hot) and the S11 row (-6.30 dB at ss_hot),
       so the noise figure rises, against the finding. RF halved fails
       neither row (gain 16.58 dB, S11 -10.42 dB), and its entries stay open
       as lna:faults:rf_halved_gain and lna:faults:rf_halved_s11.
   * - 10
     - A transient that charges a storage capacitor from a 4-stage Dickson
       rectifier at 0.9 GHz costs 1.5 to 3.2 s per simulated us. A 1 nF store
       needs about 57 us to settle, so 21 runs take 18 to 33 min on two cores.
     - medium
     - None yet. The harvest block has its rows only, with no rectifier
       netlist or bench.
     - Open, as harvest:* and lansize:harvest:rectifier.
   * - 11
     - Without let Rbase=50, wrs2p writes no file and ngspice still exits 0.
       K near 1 MHz is about 3,900 and differs by 5e-4 relative between the
       7-digit file and the tool.
     - medium
     - The stability step reads the sp bench's wrs2p and noise files strictly.
       A missing, empty or short file, a garbled field, a noise block that
       does not cover the S block and a sweep of other than 46 frequencies
       from 1 MHz to 20 GHz each stop it with an error, which fails the sp
       rows. tests/skrf_stability.py recomputes the figures from the joined
       Touchstone file with scikit-rf, and K is compared with a relative
       tolerance.
     - Tests stability-4.1 to 4.12 and sp-3.2 to 3.4 (bad files), skrf-2.1 to
       2.8 (agreement with scikit-rf) and skrf-3.1 to 3.4 (bad files in the
       Python script). K of this cell at 1 MHz is 6.6 to 9.1 after
       extraction, not thousands, so the relative tolerance is not tried at
       large K.
   * - 12
     - The Monte Carlo seed of the spec dict never reached the mismatch run of
       CI, because signoff chooses its own seeds for samples = 40.
     - medium
     - The mismatch rows run 40 samples with signoff's own fixed seeds, and
       the project sets no seed for them. There is no spec dict and no make mc
       yet, so the project has no seed of its own.
     - Open, as lansize:mc:make_mc.

Cell as built
=============

Findings 13 to 16 were raised against the first signed-off cell, which had a
stand-in bias of ideal current sources. Each was run again on the cell with
its own bias, extracted, in the signoff run of commit c209f03 and in
`make crossings` at commit 552e871.

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 13
     - Opening the return of Rb alone left S joined to VDD through RF and RL,
       and the off bench read 1.55 to 1.97 kohm against at least 2 kohm.
     - high
     - Fixed. EN low opens MSB in the return of Rb and MSF in series with RF
       at its S end. The off bench reads 4.16 to 5.20 kohm at the seven
       corners. MSF adds 4 fingers of drain at S, which the s11 row judges.
     - Row rin_off at every corner, met.
   * - 14
     - A resistor-defined reference moved Idd and NF past their limits.
     - high
     - Partly fixed. The reference is a gate-source voltage across RR, at a
       current density where that voltage falls with the resistor at the ff
       corners, and the replicas are copies of M1, M2 and M3. Idd stays at
       5.64 mA or less and NF at 4.90 dB or less at the seven corners, with
       margins of 0.36 mA and 0.10 dB. The res corner still moves the current
       from 3.32 to 5.64 mA.
     - Rows idd and nf at every corner, and idd_mc and nf_mc over 40 samples
       that include the bias devices, all met.
   * - 15
     - VB1 had no headroom for a current source at ss, -40 C.
     - medium
     - Fixed at 1.8 V. M2 and its replica are nfet_01v8_lvt, which lowers
       V(S), and VB1 is 1.65 V at ss_cold, fed by an lvt pfet mirror. At
       1.62 V and ss, -40 C the mirror still starves (VB1 1.57 V) and the
       crossing misses gain and NF. With the lvt M1 of commit 7e98712 that
       crossing misses NF alone (finding 18).
     - Rows idd, nf and s11 at ss_cold, met. The 1.62 V crossing is listed
       under lansize:crossings:run.
   * - 16
     - Fast and hot at 1.62 V missed S11, and two crossings held NF by
       hundredths.
     - high
     - Not fixed. The two crossings of passives against transistors hold and
       are corners of the lna configuration. The 1.62 V crossings and ff,
       -40 C at 1.98 V miss (ff, 100 C, 1.62 V gives S11 -8.05 dB and NF
       5.21 dB). In the run of commit c209f03 S11 also missed at three of the
       seven corners, because the wiring under the input plates gave IN
       755 fF to other nets, and it still missed at commit c2d3786 (-8.70 dB
       at ff_hot). The revised cell of commit 24da5a3 meets the s11 row (case
       S11 lost after extraction). Since commit 7e98712 the ff, 100 C, 1.62 V
       crossing holds every binding row and is a corner of the configuration
       (finding 17).
     - Corners ss_hot_passives_low and ff_cold_passives_high of the lna
       configuration. The crossings that miss are listed as
       lansize:crossings:run. The s11 misses were listed as lna:spec:s11 and
       lna:spec:s11_mc until commit 24da5a3, and both rows have left
       signoff/pending.

Second review
=============

.. list-table::
   :header-rows: 1

   * - Case
     - What was run
     - Result
     - Fix
     - State
   * - The disabled LNA loads the antenna that the rectifier harvests from.
       With EN low, or with the tag uncharged and VDD at 0 V, Rb still joins
       S to VSS behind the 27 pF of Cin.
     - The off bench (.ac at 0.9 GHz with VDD, VB1 and VB3 at 0 V, driven
       from 50 ohm) on the extracted cell at all seven corners, in the signoff
       run of commit ecc4274.
     - The input is a shunt of 0.49 kohm at tt and 0.42 kohm at ff_cold,
       close to the hand estimate Rb in parallel with RF plus RL, 639 ohm
       and 1.78 kohm, or 470 ohm. Against a 50 ohm antenna on its own such a
       shunt absorbs about a third of the available power, so the case holds
       for the plan.
     - The enable opens the DC return of Rb with an nfet driven by EN, so
       that S has no resistive path to VSS while the LNA is off, and a second
       nfet driven by EN opens the RF path at its S end. In this cell the gate
       of M2 is S itself, so M2 is cut by taking VB1, the cascode gate, low.
       Both switches (MSB and MSF) are drawn in the cell of commit c209f03
       and later (case 13). The rectifier bench must run with the disabled
       LNA on the same antenna node.
     - Kept as the row rin_off of the lna configuration (bench off, at
       least 2 kohm at 0.9 GHz with the supply off, so that the cell takes
       under 2.5 percent of the power at a matched antenna node). The row is
       met in the signoff run of commit c209f03 (case 13), and
       lna:spec:rin_off has left signoff/pending.
   * - ff, 100 C, res and cap high, a crossing never run before
     - make crossings, run R-cross (*lna cell*, Crossings)
     - S11 -9.51 dB at 1.0 GHz
     - three attempts in doc/attempts, none kept
     - listed on signoff/pending

Revision after extraction
=========================

The self-contained cell of commit c2d3786 met every binding row on its
schematic and missed S11 after extraction. The plan was revised for it
(*lansize architecture*, section Revision of the cell after extraction), and
the review of that revision (*Design review of the lansize plan*, section
Review of the revision after extraction) raised findings 17 to 21. The revised
cell is that of commit 24da5a3. Its figures are from one whole `signoff run
signoff/lna.toml` of that commit on 2026-12-25, unless another run is named.
That run met every row of the spec group and ended in SIGNOFF FAIL only
because the pending rows lna:spec:s11 and lna:spec:s11_mc had nothing failing
under them. Both rows have been removed from signoff/pending since.

Findings 17 and 18 are answered in commit 7e98712, which takes M1 and its
replica MB1 as nfet_01v8_lvt and resizes the core with the engine (*Sizing
engine*, Results). Their figures are from run R-supply, the whole signoff run
of commit 12cf21b, whose cell is that of commit 7e98712 (*lna cell*, Figures),
and from `make crossings` on the cell of commit 7e98712, unless another run is
named. In run R-supply the spec group met every binding row at the ten corners
and missed the rows idd_supply and vb1_headroom alone, both held on
signoff/pending, and the run ended in SIGNOFF OPEN.

S11 lost after extraction
-------------------------

.. list-table::
   :header-rows: 1

   * - Case
     - Failing case
     - Severity
     - Fix in this project
     - Covered by
   * - S11 lost after extraction
     - In the signoff run of commit c2d3786 the extracted cell missed the s11
       row at tt_hot, ff_cold and ff_hot, worst -8.70 dB at ff_hot, and
       s11_mc in 1 of 40 samples (-9.96 dB at tt sample 3). The wiring of the
       nets under the input plates gave IN about 0.75 pF to other nets, and
       IN coupled to OUT, where the inverting gain multiplies the coupling.
       The extracted netlist held 33,077 resistors.
     - high
     - The floor plan of commit 24da5a3. The 16 plates of Cin stand as 8
       stacked pairs (cap_mim_m3_1 under cap_mim_m3_2, S on the shared met4)
       in a block south of the device rows, with nothing but substrate under
       them. Cc3 and the decoupling of VB1 and VB3 are cap_mim_m3_2 plates
       over the rows, and VSS returns on a met3 rail with risers. The netlist
       is the engine's, with junction areas and MIM decoupling (RF 4.2 um and
       Rb 5.0 um, from 4.4 and 5.1 um).
     - Rows s11 and s11_mc in the whole signoff run of commit 24da5a3, met.
       S11 is -10.72 dB at worst (ss_hot) over the nine corners, and
       s11_mc lies from -13.53 to -12.57 dB over 40 samples (worst at tt
       sample 24). The nf row holds 4.70 dB at ss_hot, against 4.93 dB at
       commit c2d3786.

In the extraction of that run, IN and S together carry about 0.30 pF to other
nets and under 0.1 fF to OUT, within the 0.4 pF and 5 fF of rule 2 of the
revised plan (*lna cell*, Extracted netlist). The floor plans tried before the
committed one are listed in *lna cell*, Attempts.

The design note of the lna cell gave a capacitance on S 0.5 dB more noise
figure than the same capacitance on IN. The run tabled in *lansize
architecture*, section Revision of the cell after extraction (commit c2d3786,
`signoff sim --schematic --samples 0` with lumped capacitors added to the
schematic), shows that either plate costs about the same. At ff_hot, 0.75 pF
from IN to VSS gives a noise figure of 4.241 dB and S11 of -9.84 dB, and the
same from S to VSS 4.288 dB and -9.57 dB, so the two lie 0.05 dB apart in
noise figure. Cin is about 6.5 ohm at 0.9 GHz, which is why the side hardly
matters. 53 fF from IN to OUT takes S11 from -11.03 to -10.43 dB and adds
0.01 dB of noise figure.

Findings 17 to 21
-----------------

.. list-table::
   :header-rows: 1

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 17
     - The supply sensitivity lies in the core, not in the reference. In the
       review's schematic runs at ff, -40 C, Idd rose from 5.14 to 6.27 mA
       between 1.8 and 1.98 V while the reference moved from 56.8 to
       58.8 uA. R1 and RL hang from VDD, so X and OUT follow it, and RF
       carries more current into S, the gate of M2. At ff, 100 C and 1.62 V,
       I(M2) fell from 4.16 to 3.12 mA and the noise figure rose from 4.04 to
       4.44 dB. The case was confirmed on the schematic of commit 3b67efa. At
       ff_hot, I(M2) is 3.10, 4.14 and 5.00 mA at 1.62, 1.8 and 1.98 V, and
       V(S) rises 36.7 mV over the range. With VB1 and VB3 held by ideal
       sources, then R1 and then RL also fed from a fixed 1.8 V rail, the
       spread of I(M2) fell from 46 to 35, 17 and 0.2 percent. The bias (VB1)
       thus takes 24 percent of the spread, X through R1 and the drain
       conductance of M1 39 percent, and OUT through RL and RF 37 percent. A
       hand calculation gives a rise of V(S) of 36.9 mV against the 36.7 mV
       simulated (*lna cell*, Supply).
     - high
     - Partly fixed. Commit 7e98712 takes M1 and MB1 as nfet_01v8_lvt, which
       leaves the mirror output MP3 more headroom, and the spread of the
       supply current over 1.62 to 1.98 V is 29.6 percent (ff_hot) to
       71.9 percent (ss_cold) on the extracted cell, against 35.9 to
       91.5 percent on the schematic of commit 3b67efa. Three servos that
       hold V(S) to a replica were built on the schematic. The best reached
       7.8 percent at ff_hot, but it moved the current at 1.8 V with the
       process trend of the reference, and the servos broke the idd row at
       ss_hot_passives_low or the nf row at ff_hot, so none was kept. The row
       idd_supply (at most 5 percent, supply bench) stays unmet, with the
       three attempts recorded, as lna:spec:idd_supply on signoff/pending.
       The ff, 100 C, 1.62 V crossing is now the corner ff_hot_low_supply of
       the lna configuration, where every binding row holds on the extracted
       cell, with gain 16.75 dB, NF 4.89 dB, S11 -12.18 dB and Idd 4.71 mA.
       It is the worst corner of the run for gain and NF.
     - The supply bench, which solves the operating point at 1.62, 1.8 and
       1.98 V, and its rows idd_supply and vb1_headroom at every corner. The
       corner ff_hot_low_supply. tests/supply.test runs the bench on a
       resistor stand-in, on currents that rise and fall with the supply, on
       cases just past and just inside both bounds, and on a cell without
       node S and one that draws no current at 1.8 V.
   * - 18
     - At ss, -40 C the cell needs VB1 = V(S) + VGS1, 1.651 V at 1.8 V,
       which leaves the feed MP3 0.15 V. At 1.62 V, I(MR1) falls to 11 uA
       and Idd to 1.66 mA. 0.2 V of headroom at 1.62 V needs VB1 at 1.42 V or
       less. Only a lower V(S), with the gate of M2 AC-coupled through Cc2,
       or a lower VGS1 gives VB1 headroom, and the review found no room for
       Cc2.
     - high
     - Partly fixed. With the lvt M1 and MB1 of commit 7e98712, VB1 leaves
       MP3 0.099 V at ss_cold and 1.62 V on the extracted cell, against
       0.052 V on the schematic of commit 3b67efa. Further steps were tried
       on the schematic at that crossing (*lna cell*, Supply). M1's body tied
       to S in deep n-well gave 0.158 V for about 190 um2 of ring and 0.1 pF
       more at S. M2 at 200 or 240 fingers gave 0.114 and 0.120 V, with S11
       at ff_cold of -10.54 and -9.86 dB. Cc2 with a bias of its own gave
       0.313 V, but needs a 5.7 pF plate of 2,809 um2 against 537 um2 free,
       and a plate that fits loses about 4 dB of gain. M1 at 40 fingers gave
       0.125 V, and the body tie with 60 fingers 0.194 V, with S11 of
       -8.72 dB at the crossing and 6.07 mA at 1.8 V. None was kept. The
       row vb1_headroom (at least 0.2 V, supply bench) stays unmet, with
       three recorded attempts, as lna:spec:vb1_headroom on signoff/pending.
       The crossing ss, -40 C, 1.62 V misses the nf row with 5.33 dB at
       2.07 mA (`make crossings` on commit 7e98712) and stays listed under
       lansize:crossings:run.
     - Row vb1_headroom at every corner, which misses at ss_cold, tt_cold
       (0.165 V) and ss_hot_passives_low (0.182 V), and `make crossings`.
   * - 19
     - On the schematic of commit c2d3786 the worst S11 lay at 0.3 GHz at
       every corner. At ff_hot, Cin at cap-low was 22.0 ohm of the 29.6 ohm
       of reactance there, which bounds S11 near -11.2 dB whatever the real
       part. -12 dB would have needed 18 plates, over the area row.
     - high
     - Cin takes 16 plates, one more than the 15 single plates that the area
       row allowed, because a stacked pair holds two plates in one
       footprint. The low edge is held by keeping the parasitics of IN and S
       small, with nothing but substrate under the plates. Centring to
       -12 dB is applied at 1.0 GHz, where the schematic of commit 24da5a3
       holds -12.94 dB or better at every corner (worst at ff_hot) without a
       change. The engine refused a feedback share of 0.33 or 0.36 (against
       0.29), because the least current that then holds the noise figure is
       5.97 mA at ff_hot, over the 5.80 mA it allows. Commit 7e98712 sizes RF
       at a share of 0.33, with the lvt M1 at a share of 0.40 (*Sizing
       engine*, Procedure). In a schematic study in a copy of the project
       (`signoff sim --schematic` at the nine corners), M2 at L = 0.25 um gave
       -10.7 dB at 1.0 GHz and 4.57 dB of noise figure at the same current,
       because its larger gate adds capacitance at S.
     - Row s11 at the nine corners (-10.72 dB at ss_hot), and the tables of
       *lna cell*, Schematic against extracted and Band edges. After
       extraction the worst S11 lies at 1.0 GHz at the hot corners, and the
       0.3 GHz edge is -11.09 dB at worst (ff_hot).
   * - 20
     - Four nets at 0.1 dB each and 0.4 pF at about 0.13 dB already exceed
       a 0.3 dB window of noise figure, and an earlier run lost 0.34 dB to
       wiring resistance alone. cells/lna.spice gave no ad, as, pd or ps,
       and junctions of 0.29·W on the signal devices cost 1.28 dB of gain
       at ss_cold, 0.81 dB at tt and 0.47 dB at ff_hot.
     - medium
     - The engine writes ad, as, pd and ps of the drawn fingers (*Sizing
       engine*, Junctions). In schematic simulations of the engine's netlist
       with and without them, the junctions cost 0.38 dB of gain at tt
       (21.70 to 21.32 dB), 0.48 dB at ss_cold and 0.30 dB at ff_hot. That
       is less than the review's 0.47 to 1.28 dB, because two fingers share
       each inner strip. One window holds the wiring of every net together.
     - The table of *lna cell*, Schematic against extracted, which sets
       `signoff sim --schematic` beside the extracted cell at every corner of
       commit 24da5a3. The cell loses 0.44 to 0.63 dB of noise figure and
       1.79 to 3.07 dB of gain, so the windows of 0.3 and 1.5 dB are missed
       at every corner. S11 keeps its 1 dB window at six corners and misses
       it at tt_hot, ss_hot and ff_cold_passives_high. Open. The per-net
       noise study of the plan's rule 3 (`bin/lansize wiring
       signoff/lna.toml`) has no reported figures yet. The engine's
       predictions are in *Sizing engine*, Predictions against the extracted
       cell.
   * - 21
     - The whole CI took 79 CPU-minutes at commit c2d3786, about 40 minutes
       on two cores, against the 32 minutes that the plan gave the same
       items. The transient cost had been measured on the first cell's
       15,094 resistors, and the netlist of c2d3786 held 33,077.
     - medium
     - The extracted netlist of the signoff run of commit 24da5a3 holds
       16,728 resistors, about half of 33,077. That whole run took 28.6
       CPU-minutes (27 min 37 s user and 58 s system) and 4 min 48 s of
       wall time on 8 cores, against the 79 CPU-minutes of commit c2d3786.
     - The time of CI on a clean clone goes in the closing note of the
       revision and is not repeated here. The two-tone and enable
       transients are not built yet, so their cost has not been timed on
       the present netlist.
