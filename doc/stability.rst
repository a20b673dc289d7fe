Stability and two-port noise
============================

The lna cell is judged for stability by the geometric factor mu of its
two-port S-parameters from 1 MHz to 20 GHz, and for noise by the noise measure
at 0.9 GHz. Both come from the sp bench (benches/sp.sp), whose output
`bin/lansize stability` joins into one Touchstone file per run and reduces to
the figures that signoff judges.

Bench
-----

The bench feeds the cell from {vdd} with EN and GS high, as the op, ac and
noise benches do, and drives it from two 50 ohm ports. An ngspice port source
drives its node through its reference impedance in every analysis, so port 1
biases IN exactly as the op bench's source resistor does.

.. list-table::
   :header-rows: 1

   * - Element
     - Connection
     - Purpose
   * - VP1
     - IN, port 1, 50 ohm
     - source and reference of S11 and S21
   * - CBLOCK
     - OUT to P2, 1 mF
     - DC block, because 50 ohm on OUT pulls the self-biased cascode off
   * - RDETACH
     - P2 to port 2, 1 mohm in the analysis
     - lifts port 2 off (1 Tohm) for the reference operating point
   * - VP2
     - port 2, 50 ohm
     - load and reference of S22 and S12

The bench first solves the operating point with port 2 lifted off, which is
the op bench's fixture, and then with port 2 attached. It prints both levels
of OUT (vout_op_v and vout_v) and their difference as vout_shift_mv. Row
sp_port_bias of the lna configuration holds that shift to 10 mV. Above
10 mV the bench leaves the sp analysis out. The stability step reads the
shift from the bench's log and then prints no figure, so row sp_port_bias
fails on the shift and the rows mu, mu_mc and noise_measure have no value.
Any other missing output of the bench stops the stability step with an
error. At tt on the schematic the reference level
equals the op bench's vout_v within 0.1 mV (test sp-2.1).

The analysis runs at ten points a decade from 1 MHz, which ends at 19.95 GHz,
and at 0.9 GHz and 20 GHz on their own, 46 frequencies in all. Each run writes
its S-parameters with wrs2p and its short-circuit noise current correlation
matrix Cy with wrdata, at 12 digits. The bench returns to the sparse solver
for these runs, because ngspice's sp noise under KLU is wrong. On the
extracted cell at tt and 0.9 GHz, KLU gave Cy_1_1 of 1.29e-20 A^2/Hz against
1.45e-22 A^2/Hz from the sparse solver, with the same S21. The run takes
about 45 s on the extracted cell and 2 s on the schematic, one thread.

A mismatch sample is judged on mu alone (row mu_mc), so in a sample the bench
solves the same 46 frequencies under KLU without noise, in about 15 s on the
extracted cell. It tells the sample from the kit's mismatch switch
(MC_MM_SWITCH, taken into the control block with .csparam) and prints
noise_parameters as 0 or 1. The stability step reads that figure from the
bench's log, and a sample's Touchstone file then has no noise block and its
stability table reads - in both noise columns.

Noise parameters
----------------

Cy holds the noise of every device at its own temperature, so the noise
parameters are taken from it directly and referred to 290 K, as the noise
bench's figure is. ngspice's own NF, NFmin and Rn are referred to the
circuit's temperature instead. The chain form follows from Y, with
B = -1/Y21 and D = -Y11/Y21:

    vn = B i2,   in = i1 + D i2

    Rn = <vn vn*>/(4 k T0),   Bopt = Im<vn in*>/<vn vn*>,
    Gopt = sqrt(<in in*>/<vn vn*> - Bopt^2),
    Fmin = 1 + 2 Rn (Gopt + Re<vn in*>/<vn vn*>)

with T0 = 290 K. The noise factor from a source admittance Ys is
Fmin + Rn |Ys - Yopt|^2 / Re Ys, and the noise measure from a 50 ohm source is
M = (F - 1)/(1 - 1/Ga), with Ga = abs(S21)^2/(1 - abs(S22)^2), printed as
10 log10(1 + M). It is not defined where Ga is 1 or less.

The joined file, lna.s2p in the run's folder, is a Touchstone 1.1 two-port
against 50 ohm, S in real and imaginary parts, followed by a noise block of
NFmin in dB, the magnitude and angle of the optimum source reflection and
Rn/50 at every frequency of the S block. The figures are computed from that
file as it is read back, so the file carries every number that the figures
use.

Figures
-------

The stability step prints these figures for each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - mu_min
     - least mu over the 46 frequencies (row mu, and mu_mc over 40 samples)
   * - f_mu_min_ghz
     - frequency of the least mu
   * - k_at_mu_min, delta_at_mu_min
     - K and abs(Delta) at that frequency, printed together
   * - mu_prime_min
     - least mu prime, the factor seen from the load side
   * - noise_measure_db
     - noise measure at 0.9 GHz (stretch row noise_measure)
   * - nf_50ohm_db, ga_db
     - noise figure and available gain from 50 ohm at 0.9 GHz

mu prime falls to 1.0002 at 1 MHz at every corner. The input is then nearly
lossless (abs(S11) is 0.9995, because Cin blocks it), and mu prime tends to
1/abs(S11) there. It is not a stability margin, and mu, which is a sufficient
test on its own, is 1.88 at that frequency.

Results
-------

The figures below are from the signoff run of commit 8e59ab8 on the extracted
cell, with wiring resistance and capacitance (SIGNOFF OPEN, with the spec
group open on s11 and s11_mc only). The noise bench's nf_db of the same run
is given beside the noise figure from the noise parameters. The same figures
came out of a run started at commit a6aac83, whose mismatch samples still solved
their noise, to every digit given here.

.. list-table::
   :header-rows: 1

   * - Corner
     - mu_min
     - K, abs(Delta)
     - Noise measure (dB)
     - NF from 50 ohm, sp (dB)
     - NF, noise bench (dB)
     - Ga (dB)
   * - tt
     - 1.334
     - 5.42, 0.680
     - 4.06
     - 3.81
     - 3.86
     - 10.39
   * - tt_cold
     - 1.338
     - 5.45, 0.676
     - 3.11
     - 2.93
     - 3.03
     - 11.06
   * - tt_hot
     - 1.331
     - 5.50, 0.685
     - 5.11
     - 4.76
     - 4.80
     - 9.58
   * - ss_cold
     - 1.329
     - 6.19, 0.690
     - 3.47
     - 3.25
     - 3.38
     - 10.53
   * - ss_hot
     - 1.319
     - 5.84, 0.696
     - 5.24
     - 4.89
     - 4.93
     - 9.56
   * - ff_cold
     - 1.346
     - 4.82, 0.657
     - 3.05
     - 2.87
     - 2.96
     - 11.07
   * - ff_hot
     - 1.351
     - 5.32, 0.668
     - 5.20
     - 4.81
     - 4.85
     - 9.12
   * - ss_hot_passives_low
     - 1.333
     - 5.89, 0.683
     - 5.19
     - 4.83
     - 4.87
     - 9.39
   * - ff_cold_passives_high
     - 1.336
     - 4.92, 0.675
     - 3.08
     - 2.91
     - 3.00
     - 11.19

The least mu lies at 20 GHz at every corner and sample, and the least of all
is 1.319 at ss_hot, a margin of 0.319 over the limit of 1. Over the 40
mismatch samples at tt the least mu runs from 1.332 to 1.336, at 20 GHz in
every sample. mu falls
steadily towards the top of the sweep (1.57 at 0.9 GHz, 1.40 at 10 GHz and
1.33 at 20 GHz at tt), so the margin above 20 GHz is not shown by this bench.

.. image:: stability_mu.svg
   :alt: mu against frequency at every corner of the extracted cell

The plot is drawn by `tclsh doc/plot.tcl build/signoff/lna/spec/sp
doc/stability_mu.svg` from the stability tables of the same run.

Crossings
---------

The sp bench was also run once, outside CI, at the three crossings of
signoff/lna.crossings.toml, which miss other rows and are therefore not corners
of the lna configuration (`signoff sim` on the extracted cell, at commit
8a27b75). mu holds at each of them.

.. list-table::
   :header-rows: 1

   * - Crossing
     - mu_min
     - Frequency
     - K, abs(Delta)
     - Noise measure (dB)
   * - ss, -40 C, 1.62 V
     - 1.319
     - 20 GHz
     - 6.50, 0.703
     - 7.83
   * - ff, 100 C, 1.62 V
     - 1.351
     - 20 GHz
     - 5.79, 0.675
     - 5.75
   * - ff, -40 C, 1.98 V
     - 1.333
     - 6.31 GHz
     - 1.89, 0.339
     - 2.81

At ff, -40 C and 1.98 V mu has a shallow minimum of 1.333 at 6.31 GHz, just
under its 1.337 at 20 GHz. Every other run on this page has its least mu at
20 GHz.

Noise of the sp analysis
------------------------

ngspice's sp analysis carries the thermal and shot noise of the devices but
not their flicker noise. On one nfet_01v8 (W 5 um, L 0.15 um) with a 2 kohm
load, the sp noise figure from 50 ohm was 18.92 dB at both 100 kHz and
0.9 GHz, while the noise analysis gave 42.85 dB and 19.40 dB. Removing the
1overf parts from the noise analysis at 0.9 GHz reproduced the sp figure
within 0.1 percent of F - 1. The noise figure from the noise parameters is
therefore 0.04 to 0.13 dB under the noise bench's (table above), and so is the
noise measure, which is a stretch row. The binding nf row stays with the noise
bench, whose .noise run carries the flicker noise.

Cross-checks
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Compared with
     - Agreement
     - Test
   * - K, abs(Delta), mu, mu prime
     - hand values of a matched 6 dB attenuator, a complex bilateral stage,
       a stage with K above 1 and abs(Delta) of 1.5, and a conditionally
       stable stage
     - 1e-9
     - stability-1.1 to 1.5
   * - noise figure and noise measure
     - hand values from Fmin, Rn and Yopt
     - 1e-8 dB
     - stability-1.6, 1.7
   * - Fmin, Rn, Yopt from Cy
     - the attenuator at 290 K (Fmin 4, Rn 46.875 ohm, Yopt 20 mS), and
       ngspice's own NFmin, Rn and SOpt of a reactive, correlated two-port at
       60 C, scaled to 290 K
     - 1e-5 dB, 1e-4 ohm, 1e-6
     - stability-2.1, 2.2
   * - noise figure from 50 ohm
     - a noise analysis of the same two-port with its source at 290 K
     - 1e-5 dB
     - stability-2.2
   * - noise figure from 50 ohm, lna at tt
     - the noise bench on the schematic cell
     - 0 to 0.15 dB under it (flicker noise)
     - sp-2.2
   * - K, abs(Delta), mu, mu prime, NF, noise measure
     - scikit-rf 2.3.0 on the same Touchstone file, at all 46 frequencies of
       one schematic run at tt
     - K 1.5e-10 relative, mu 4.9e-10, noise measure 4.9e-7 dB
     - skrf-2.1 to 2.8

scikit-rf computes K (Network.stability) and the noise figure from 50 ohm
(Network.nf, from its own reading of the noise block) itself. abs(Delta), mu,
mu prime, the available gain and the noise measure are computed by
tests/skrf_stability.py from scikit-rf's arrays, because scikit-rf has no
routine for them, so the hand cases are the independent check of those
formulas. scikit-rf reads the noise parameters that the stability step wrote,
and cannot check their derivation from Cy, which stability-2.2 checks against
ngspice. The differences against scikit-rf are the rounding of the stability
table. K of this cell is under 10 at every frequency and corner (6.6 to 9.1 at
1 MHz), so the relative tolerance of K
is not tried at the thousands that a cell with a stronger input block can
reach there.
