=============
Design review
=============

Cases raised against the plan and how the project answers each. Findings 1 to
12 of the first review are answered under First review, and findings 13 to 16,
from its section Review of the cell as built, under Cell as built.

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
prints idd_off_ua with EN low. The ac bench prints gain_step_db and
s11_low_max_db beside the figures of the full setting. The figures of the cell
are in the design note of the lna cell, from the signoff run of commit
c209f03.

Where a row covers a finding, the table names the row and its bench. The rows
are those of the lna configuration, whose limits are the specification's. The
binding rows gain, nf, s11 and idd are judged at the seven corners tt, tt_cold,
tt_hot, ss_cold, ss_hot, ff_cold and ff_hot, and the mismatch rows gain_mc,
nf_mc, s11_mc, idd_mc and mu_mc over 40 samples at tt. A finding with nothing
built to cover it is open, and the table names the row of the pending list that
holds it.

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
       extracted netlist. The corrected equation, with gamma and flicker from
       kit tables, belongs to the sizing engine, which is not built.
     - Row nf (noise bench, 0.9 GHz) at the seven corners, and nf_mc. The
       engine's noise prediction is open, on the pending list as
       lansize:engine:sizing.
   * - 2
     - The plan's gain formula left out ro2, ro3 and the drain capacitance at
       OUT. It gave 21.7 dB at 1 GHz where the schematic gave 16.9 dB, and one
       model gave 11.2 dB at ff, 100 C.
     - high
     - M2 is cascoded by M2C, whose gate shares VB1 with M1, so ro2 no longer
       loads OUT. The gain is judged by simulation with the 200 fF load, and
       the extracted netlist that signoff judges carries every drain and
       wiring capacitance at OUT.
       In the drafted cell the series path of the gain step also loads OUT in
       the full setting, and the same row judges it.
     - Row gain (ac bench, gain_min_db over 0.3 to 1.0 GHz) at the seven
       corners, ff_hot included, and gain_mc. The engine's gain prediction is
       open, as lansize:engine:sizing.
   * - 3
     - 18 pF is -j29.5 ohm at 0.3 GHz, so S11 is -11.0 dB with an ideal 50 ohm
       real part and -10.05 dB at the cap-low corner. With the Cc2 path the
       schematic gave -8.0 to -9.6 dB at 0.3 GHz.
     - high
     - Cin is 15 MIM plates of 30 by 30 um, 27.3 pF. Cc2 is left out, because
       the gate of M2 is DC-coupled to S.
     - Row s11 (ac bench, s11_max_db over 0.3 to 1.0 GHz with the 200 fF load)
       at the seven corners, whose ff corners have cap low, and s11_mc. The
       stretch row s11_low_gain judges the low setting. Test bench-1.1 runs
       the ac bench's S11 formula on a 100 ohm load. The engine's S11
       prediction is open, as lansize:engine:sizing.
   * - 4
     - A 30 by 30 um plate of the kit's generator takes 33.1 by 31.6 um, so
       the MIM gives 1.74 fF/um2 of footprint, not 2. With S11 fixed, 20
       plates needed 20,545 um2 before the guard ring.
     - high
     - The area is measured on the drawn cell, not estimated from a density.
       In the first cell the 15 plates of Cin and the one of Cc3 formed a
       4 by 4 array over the whole cell, with every device and resistor under
       it.
       The drafted cell decouples VB1 and VB3 with MOS capacitors, which the
       layout does not draw yet.
     - Row area (lna.area_um2) on the drawn cell. The engine's area estimate
       is open, as lansize:engine:sizing.
   * - 5
     - With the bias off, the self-biased M2 still drew 2.4 to 3.5 mA through
       RL and RF. A harvester at -10 dBm delivers under 56 uA at 1.8 V, so
       power-good would never rise.
     - high
     - EN low takes VB1 and VB3 to VSS, which turns off M1, the cascode M2C
       and with it the branch of M2, and M3. It also turns off the bias mirror
       and its start-up, and opens the switches in the return of Rb and in
       series with RF.
     - Op bench, idd_off_ua with EN low, reported by the stretch row idd_off,
       for which the specification gives no limit. The enable bench, which
       starts from EN low with the sequencer co-simulated (stretch row
       settle), is open, as lansize:sequencer:cosim.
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
     - None yet. No planted fault is built, and neither is the engine that is
       to predict each faulted figure. The plan makes each pair of fault and
       row its own entry and keeps an entry that cannot fail on the pending
       list with its derivation (*lansize architecture*, section Planted
       faults).
     - Open, as lansize:fault:rf_halved and lansize:fault:cg_quarter, with
       the predictions under lansize:engine:sizing.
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
       crossing misses gain and NF.
     - Rows idd, nf and s11 at ss_cold, met. The 1.62 V crossing is listed
       under lansize:crossings:run.
   * - 16
     - Fast and hot at 1.62 V missed S11, and two crossings held NF by
       hundredths.
     - high
     - Not fixed. The two crossings of passives against transistors hold and
       are corners of the lna configuration. The 1.62 V crossings and ff,
       -40 C at 1.98 V miss (ff, 100 C, 1.62 V gives S11 -8.05 dB and NF
       5.21 dB). S11 also misses at three of the seven corners, because the
       wiring under the input plates gives IN 755 fF to other nets.
     - Corners ss_hot_passives_low and ff_cold_passives_high of the lna
       configuration. The misses are listed as lna:spec:s11, lna:spec:s11_mc
       and lansize:crossings:run.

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
       Both switches are in the drafted schematic, and the layout does not
       draw them yet. The rectifier bench must run with the disabled LNA on
       the same antenna node.
     - Kept as the row rin_off of the lna configuration (bench off, at
       least 2 kohm at 0.9 GHz with the supply off, so that the cell takes
       under 2.5 percent of the power at a matched antenna node). Whether the
       drafted cell meets it is not known yet and is judged by the rin_off
       row. Until that row has been run on the drafted cell, it stays on
       signoff/pending as lna:spec:rin_off.
