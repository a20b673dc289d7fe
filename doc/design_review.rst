=============
Design review
=============

Cases raised against the plan and how the project answers each. The table of
the findings of the first review of the plan is not written yet.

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
     - Not built yet. The enable must open the DC return of Rb with an
       nfet driven by EN, so that S has no resistive path to VSS while the LNA
       is off. In this cell the gate of M2 is S itself, so M2 is cut by taking
       VB1, the cascode gate, low. The rectifier bench must run with the
       disabled LNA on the same antenna node.
     - Kept as the row rin_off of the lna configuration (bench off, at
       least 2 kohm at 0.9 GHz with the supply off, so that the cell takes
       under 2.5 percent of the power at a matched antenna node). Open, on
       signoff/pending as lna:spec:rin_off.
