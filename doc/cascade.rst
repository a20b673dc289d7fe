===================
Cascade arithmetic
===================

Budget of a chain
=================

The package lansize::cascade places a stage in a receiver chain. A stage is a
dict with a name, a noise figure `nf_db`, a gain `gain_db` and, for a stage
that limits linearity, an input IIP3 `iip3_dbm`. A stage without an IIP3 is
taken as linear, as the passives of a budget usually are. `budget` returns the
chain's figures and each stage's part in them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Form
   * - noise factor
     - F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1 G2) + ...
   * - gain
     - sum of the stage gains in dB
   * - input IIP3
     - 1/IIP3 = sum of G_ahead/IIP3_i, in mW
   * - OIP3
     - input IIP3 plus the chain's gain
   * - share of the excess noise factor
     - (F_i - 1)/G_ahead divided by F - 1
   * - noise temperature
     - T = 290 K (F - 1), and back
   * - thermal floor
     - -174 dBm/Hz + 10 log10(B) + NF
   * - sensitivity
     - floor with the chain's NF plus the SNR the demodulator needs

G_ahead is the product of the gains of the stages ahead of stage i. The first
stage's contribution is its own F, and its share is F1 - 1 of F - 1. The floor
uses the rounded -174 dBm/Hz that the field quotes. The exact kT at 290 K is
-173.98 dBm/Hz, which would print the 20 MHz floor of a 1.83 dB chain as
-99.1 dBm instead of -99.2 dBm.

The budget also names the stage with the greatest noise share and the stage
with the greatest term of the inverse IIP3 sum, which is the stage that sets
the chain's IIP3.

Every figure is printed rounded to the nearest at a fixed number of places
(F to 3, NF to 2, gain, IIP3, floors and shares to 1, temperatures to 0), and a
negative zero is printed as zero.

Command
=======

.. code-block:: sh

   bin/lansize cascade STAGES ?-bandwidth HZ? ?-snr DB?

STAGES is a Tcl script whose result is the list of stages. It runs in a safe
interpreter. The command prints one row per stage (its F, its added F, its
share and the running gain and noise figure), then the chain's gain, F, NF,
noise temperature, IIP3 and OIP3, the stage with the most noise and the one
with the least IIP3. A bandwidth adds the floor, and an SNR adds the
sensitivity. An empty list, a missing or unknown key, a figure that is not a
finite number and a noise figure below 0 dB stop the command with a message
that names the stage and the key, and it exits with status 1.

Worked examples of the reference
================================

The tests reproduce the worked examples of The RF chain, block by block: LNA,
sections 1 and 9, to the digits printed there. The stage tables and printed
figures are taken from the reference by tests/fixtures/extract.tcl into
tests/fixtures/reference_budgets.tcl, which is generated and committed beside
its script. The script is run by hand on the saved copy of the reference and
never in CI.

.. list-table::
   :header-rows: 1

   * - Example
     - Printed in the reference
     - Computed
   * - three stages, section 1
     - F = 1.523, NF = 1.83 dB
     - F 1.5225012, NF 1.8256 dB
   * - noise temperature of 1.2, 0.5 and 0.3 dB
     - 92, 35 and 21 K
     - 92.3, 35.4 and 20.7 K
   * - floor in 1, 20 and 100 MHz
     - -114.0, -101.0 and -94.0 dBm
     - the same
   * - the same with NF 1.83 dB
     - -112.2, -99.2 and -92.2 dBm
     - the same, with the printed and with the unrounded NF
   * - 20 MHz channel at 10 dB SNR
     - lost from the saved copy
     - -89.2 dBm, which is the floor table's -99.2 dBm plus 10 dB
   * - seven stages at 2.4 GHz, section 9
     - gain 31.1 dB, NF 5.08 dB, IIP3 -10.0 dBm, OIP3 21.1 dBm
     - the same
   * - shares of the seven stages
     - 9.1, 22.3, 11.3, 28.0, 0.8, 11.7 and 16.7 percent
     - the same
   * - LNA behind the image filter
     - 6.73 dB, 1.65 dB worse, IIP3 -9.5 dBm
     - the same

The noise factor of the three-stage chain is 1.5225012, so its printed 1.523
lies only 1.2e-6 above a rounding edge. The three passives ahead of the LNA are
said to take 42.7 percent of the excess noise factor between them. That is the
sum of their printed shares, and their unrounded sum is 42.8 percent. The tests
check both.

Section 9 also says that dropping the LNA's gain to 12 dB costs only a few
tenths of a dB of noise figure and gains most of 6 dB of IIP3. The arithmetic
of its own table does not give that. The chain's noise figure rises from
5.08 to 7.12 dB, because the mixer and IF amplifier lose 6 dB of the gain
ahead of them, and the input IIP3 improves from -10.0 to -6.95 dBm, because the
LNA's own IIP3 of -8 dBm then limits the chain. A test checks both figures
against a hand calculation written out in the test.

Tag receiver
============

specs/tag_receiver.tcl places the lna cell in a sub-GHz tag receiver. The
antenna is shared with the energy-harvesting rectifier, whose branch is charged
as a loss ahead of the LNA. The LNA's gain is its voltage gain into the 200 fF
mixer input. Referring the mixer's noise to the same 50 ohm, as is done here,
is the usual approximation for an on-chip voltage-mode interface.

.. list-table::
   :header-rows: 1

   * - Stage
     - NF (dB)
     - Gain (dB)
     - IIP3 (dBm)
     - Source of the figures
   * - antenna match
     - 0.5
     - -0.5
     - none
     - planning figure
   * - rectifier branch
     - 1.0
     - -1.0
     - none
     - planning figure
   * - lna
     - 4.90
     - 16.19
     - not measured
     - signoff run of commit c209f03, worst corners (NF at ss_hot, gain at
       ff_hot)
   * - passive mixer
     - 8.0
     - -6.0
     - 10
     - planning figure
   * - baseband amplifier
     - 12.0
     - 30.0
     - -5
     - planning figure

The figures of the lna come from a run that ended without sign-off, and they are
to be replaced by the signed-off figures once the cell signs off. The locked
list of open rows holds no row for this budget, so it is written here and not
in signoff/pending; the cell's own open rows stand there. Its IIP3 is
left out until the two-tone bench exists, so the chain's IIP3 below is that of
the mixer and the baseband amplifier alone.

`bin/lansize cascade specs/tag_receiver.tcl -bandwidth 250e3 -snr 10`, run on
commit c44d1bd, prints a gain of 38.7 dB, F 6.553, NF 8.16 dB
(1610 K), an IIP3 of -14.2 dBm at the input and a sensitivity of -101.9 dBm in
a 250 kHz channel at 10 dB SNR. The lna takes 53.2 percent of the excess noise
factor and the baseband amplifier 36.2 percent. One dB more LNA gain lowers this chain's
noise figure by 0.31 dB, against 0.18 dB in the 2.4 GHz example of the
reference (from `budget` with the LNA stage's gain raised by 1 dB, a
scratch run outside the tests), because
the baseband amplifier still takes a large share behind 16 dB of gain.
