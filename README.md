# lansize

lansize is a Tcl tool that sizes an inductorless low-noise amplifier for the 0.3 to 1.0 GHz band on SKY130 and carries it through Magic layout, netgen LVS and extraction. Every design is judged by `signoff`.

The first cell is `lna`. A common-gate device sets the input match, and a common-source path with a cancelling device is combined with it at the output to cancel its noise. The cell holds its own bias, an enable that cuts every DC path from the supply, and a 6 dB gain step.

| Port | Function |
| --- | --- |
| IN | RF input, driven from a 50 ohm source |
| OUT | output, into the 200 fF mixer input |
| EN | high enables the cell, low leaves leakage only |
| GS | high selects the full gain, low the gain 6 dB lower |
| VDD | 1.8 V supply |
| VSS | ground and substrate |

## Files

| Path | Contents |
| --- | --- |
| bin/lansize | the command line |
| specs/lna.tcl | the default spec of the lna cell |
| specs/tag_receiver.tcl | stages of a sub-GHz tag receiver around the lna cell |
| cells/lna.spice | schematic netlist of the cell, written by `bin/lansize size specs/lna.tcl` |
| layout/lna.tcl | Magic script that draws the layout |
| layout/shapes.tcl | reader of the rectangles of a saved Magic cell, sourced by both Magic scripts |
| layout/guard_check.tcl | Magic script that checks the closed ptap ring round M1 and M2 in the drawn cell (*lna cell*, Guard ring) |
| benches/ | ngspice testbenches (operating point, gain and match, noise figure, input with the supply off, two-port parameters with noise, supply current over 1.62 to 1.98 V) |
| signoff/lna.toml | signoff configuration of the cell |
| signoff/lna.crossings.toml | corners at the crossings of the specification's ranges, run by `make crossings` |
| signoff/pending | items that are not met yet, one a line |
| tables/ | kit tables of the transistors, the enable switch, resistors and MIM plates at each corner, written by `make tables` |
| drawn/ | the lumped wiring of drawn variants of the lna cell and the kit's junction parameters, written by `make wiring-table`, with the variants' base netlist |
| lib/lansize/ | Tcl packages (spec reader, cascade arithmetic, bench figures, kit tables, complex arithmetic, small-signal network, sizing engine, stability, wiring study, lumped wiring of an extracted cell, SVG helpers of the two charts) |
| tests/ | the test runner, its test files and the scikit-rf recomputation of the stability figures (tests/skrf_stability.py) |
| tests/faults/ | planted faults, each a patch that signoff applies to a copy of the project and that a [[fault]] entry of signoff/lna.toml names with the check it must fail |
| doc/ | the design as built, its signed-off figures, the design review, the cascade arithmetic and the sizing engine |

## Requirements

The PDK must be installed as `$PDK_ROOT/sky130A`. The tools are Magic, netgen, ngspice, GNU make, tclsh 8.6 with tcltest, and python3 with scikit-rf for the tests. The `signoff` command must be on the PATH, because every result of the project is judged by it.

## Usage

The commands are run from the root of the repository.

| Command | Action |
| --- | --- |
| `make` | builds the layout and characterises the default design through signoff |
| `make test` | builds every layout and netlist from source, runs the tests and the guard-ring check, then `signoff run signoff/lna.toml`, and prints signoff/pending |
| `make guard` | runs layout/guard_check.tcl on build/layout/lna.gds in Magic, and fails unless XM1 and XM2 lie inside a closed ptap ring on li and met1 tied to VSS |
| `make crossings` | runs the op, ac, noise and sp benches on the extracted cell at the corners of signoff/lna.crossings.toml, outside CI, and writes build/crossings/report.txt |
| `make tables` | runs `tclsh tables/generate.tcl`, which takes the kit tables by ngspice at the corners of signoff/lna.limits.toml and the passives at their crossings (*Kit tables*), outside CI, and writes tables/ (`-jobs N` sets the parallel runs, 1 to 4 and 4 by default) |
| `bin/lansize check SPEC ?-limits LIMITS?` | reads a spec dict, prints its keys, and with `-limits` compares it with a limits file such as signoff/lna.limits.toml |
| `bin/lansize cascade STAGES ?-bandwidth HZ? ?-snr DB?` | prints the budget of a chain of stages (doc/cascade.rst) |
| `bin/lansize size SPEC ?-netlist PATH?` | sizes the lna cell for a spec, prints the predicted figures of the drawn cell at each corner, and writes the netlist, cells/lna.spice unless `-netlist` names another file; each step of the search is printed on standard error (*Sizing engine*) |
| `make size` | runs `bin/lansize size specs/lna.tcl` |
| `make wiring-table` | draws and extracts the variants of the lna cell and writes drawn/, outside CI (`tclsh drawn/generate.tcl`, about 3 minutes) |
| `tclsh doc/study.tcl FOLDER ?-jobs N? ?-nf LIST? ?-loads LIST?` | sizes the cell for each pair of noise-figure row and load with the current cap at 50 mA, and writes FOLDER/study.txt and FOLDER/study.svg, one pair a process and 2 at a time by default (*Sizing engine*, Design space); doc/study.svg is drawn into build/study |
| `bin/lansize stability RUN` | joins the sp bench's output in the folder RUN into RUN/lna.s2p, writes RUN/stability.txt and prints the stability figures (*Stability and two-port noise*) |
| `tclsh doc/plot.tcl FOLDER OUTPUT.svg ?-key mu?` | draws mu (or `k`, `mu_prime`) against frequency at the nine corners and the mismatch samples from the sp bench's stability.txt files in FOLDER, and marks the least value; doc/stability_mu.svg is drawn from build/signoff/lna/spec/sp |
| `bin/lansize unwire EXTRACTED OUTPUT ?-resistance 0\|1? ?-capacitance 0\|1? NET ...` | writes a copy of an extracted netlist without the wiring of the named nets (or `all`), and prints what was removed from each (*Wiring*) |
| `bin/lansize wiring CONFIG ?-corners NAMES? ?-nets NAMES? ?-jobs N?` | runs the noise and ac benches on the extracted cell with the wiring of each net taken out, at the corners of CONFIG, and writes build/wiring/report.txt (*Wiring*) |
| `make wiring` | runs `bin/lansize wiring signoff/lna.toml` outside CI, with `CORNERS`, `NETS` and `JOBS` passed on as `-corners`, `-nets` and `-jobs` |

`bin/lansize` exits with status 1 and a message that names the key or stage when its input is wrong, and with status 2 on a usage error. `size` also exits with status 1, and writes no netlist, when the spec cannot be met. The message then names the row of the specification that fails and the best figure reached.

`size` takes the design that draws the least supply current of those that meet every row. A current cap above the one that design needs therefore gives the same cell, as `idd_max` of 10 mA gives the cell of specs/lna.tcl.

On a fresh machine, `bash .ci/run` installs the packages that are missing and then runs `make test`. It is also the CI script.

The layout is written to build/layout/ and the signoff reports to build/signoff/lna/.

## Spec

A spec is a Tcl script whose result is a dict. It is run in a safe interpreter with a limit of 100,000 commands, which stops a script that never ends unless its loop body is empty (such a loop runs no command and hangs the reader). specs/lna.tcl holds the default.

| Key | Meaning | Range |
| --- | --- | --- |
| kit | process kit under PDK_ROOT | sky130A |
| band | lower and upper edge, Hz | 10e6 to 6e9, lower edge first |
| source_ohm | source resistance, ohm | 10 to 1000 |
| vdd | supply, V | 1.62 to 1.98 |
| idd_max | supply current cap, A | 1e-4 to 50e-3 |
| load_farad | load capacitance, F | 0 to 10e-12 |
| corners | corner names such as tt, ss_cold or ff_hot | must hold tt |
| mc_seed | seed of `make mc` | integer, 0 to 2147483647 |
| mc_samples | mismatch samples | integer, 1 to 10000 |
| gain_min_db | least gain over the band, dB | 0 to 40 |
| nf_max_db | greatest noise figure, dB | 0.5 to 20 |
| nf_hz | frequency of the noise figure, Hz | inside the band |
| s11_max_db | greatest input reflection, dB | -40 to -3 |
| area_max_um2 | cell area, um2 | 1000 to 1e6 |

Every key must be given once, and no other key is accepted. Numbers are decimal (`0x10`, `nan` and `1.8V` are refused). An unset PDK_ROOT stops the check. With `-limits`, `bin/lansize check` compares every number that the spec shares with the limits file: the corner names and their order, the supply of every corner, each row's limit, the mismatch sample count, and the band, load, source and noise frequency written in the rows' descriptions.

## Signoff verdict

The last line that signoff prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed on signoff/pending, and the design is not signed off. An item that is met must be removed from signoff/pending.

## Tests

`tclsh tests/all.tcl` runs every tests/*.test file in a tclsh of its own and closes with a line of the form `N passed, N failed`. It exits non-zero when a test fails or is skipped, when a file stops before its totals, or when no test was run. Arguments are passed on to tcltest (for example `-verbose bps` or `-match nf-*`).

A test file that is known to miss is listed on signoff/pending in a row `lansize:miss:PATH reason`, where PATH is the file's path from the root of the repository (for example `tests/bench.test`) and the wildcard row `lansize:miss:*` names no file. The failures and skips of a listed file are printed as listed misses, counted on a line of their own before the closing line, and do not fail the run. A listed file under which nothing fails or skips fails the run until its row is removed, and a missing or unreadable signoff/pending stops the run with exit status 2.

A new test is added as a tests/*.test file that ends with `cleanupTests`. Inputs written for the tests are kept in tests/cases/, and files taken from elsewhere in tests/fixtures/.

## Reading bench output

The package `lansize::reading` reads the figures that a testbench prints as `name = number`.

| Command | Result |
| --- | --- |
| `figures text names` | dict of each name in `names` and its value |
| `within value target tolerance` | 1 when `value` lies within `target` plus or minus `tolerance`, else 0 |

| `number text` | the value of a finite decimal number, or the empty string |

`figures` raises an error that names the figure when a figure is missing, is printed twice with different values, or is not a finite number (`nan`, `inf` and `3.5.1` are rejected). Fields that `meas` prints after the value, such as `at=`, are ignored.

## Kit tables

The package `lansize::tables` reads the tables in tables/, which hold the devices of the lna cell per finger at each corner of signoff/lna.limits.toml. They are written by tables/generate.tcl and are not edited by hand. Each transistor is instantiated as in cells/lna.spice, one finger with W and L only.

| Kind | Sizes | Grid |
| --- | --- | --- |
| nfet_01v8 | W 5 um with L 0.15 and 0.25 um, W 2.5 um with L 0.15 um | Vgs 0.20 to 1.30 V in 50 mV steps, Vds 0.3, 0.6, 0.9, 1.2 and 1.5 V, Vsb 0, 0.35, 0.7 and 1.05 V |
| nfet_01v8_lvt | W 5 um and W 2.5 um with L 0.15 um, W 2.5 um with L 0.25 um, W 2 um with L 0.15 um | as nfet_01v8 |
| pfet_01v8_lvt | W 5 um with L 1 um | Vsg 0.20 to 1.40 V in 50 mV steps, Vsd 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 0.9, 1.2 and 1.5 V, Vbs 0 |
| nfet_01v8 enable switch | W 5 um with L 0.15 um | Vgs 0.8 to 1.8 V in 0.1 V steps, Vsb 0, 0.35, 0.7 and 1.05 V, at Vds 20 mV |
| res_high_po | widths 0p35, 0p69, 1p41, 2p85 and 5p73 | L 0.5, 1, 2, 4, 8 and 16 um, at 0.1 V |
| cap_mim_m3_1, cap_mim_m3_2 | square plates | side 10, 16, 20 and 30 um, at 0.3 GHz |

The tables also hold the passives of the crossings of passives against transistors, each ss or ff corner with the res and cap of the opposite process at its own temperature (ss_cold_passives_low, ss_hot_passives_low, ff_cold_passives_high and ff_hot_passives_high). A crossing takes its transistor and switch tables from the corner named by its devices entry in tables/corners.tcl, and has resistors and MIM plates of its own, because the kit narrows its poly resistors with the poly CD of the transistors' process. A res_high_po_0p35 of 8 um reads 10.92 kohm at ff_hot_passives_high against 10.22 kohm at ss_hot, whose res is high as well, while a res_high_po_2p85 of the same length differs by 0.8 percent.

The drain current is taken from the operating point. gm, gds and gmbs are the real parts of the Y matrix at 1 MHz, and cgg, cgd, cgs, cdd and cdb its imaginary parts at 1 GHz, so overlap and junction capacitances are included. The drain noise current is taken with every terminal held by an ideal source. gamma is the noise of every part other than 1overf at 0.9 GHz over 4kT gm, at the corner's temperature. The flicker part is the 1overf noise over that sum at 0.3, 0.5, 0.9 and 1.0 GHz. It is tabled at Vsb 0 only, and at another Vsb it is taken from the finger at Vsb 0 with the same Vds and drain current (from the lowest Vgs when the current lies below that range).

The pfet table has the same fields as the nfet tables. Its bias is given as magnitudes, with Vsg on the vgs axis, Vsd on vds and Vbs on vsb, and id, gm, gds and gmbs are positive. A device table records its polarity (nmos or pmos), which must agree with the model. The enable switch table holds ron, which is Vds over the drain current of one finger at Vds 20 mV.

| Command | Result |
| --- | --- |
| `device MODEL W L CORNER ?DIR?` | the table of one kind at one corner, read once (MODEL such as nfet_01v8, W and L in um) |
| `at TABLE VGS VDS VSB` | dict of id, gm, gds, gmbs, cgg, cgd, cgs, cdd, cdb, ft, gamma and flicker of one finger, in A, S, F and Hz, where flicker is a dict of frequency and part |
| `vgs TABLE ID VDS VSB` | the Vgs at which one finger carries ID |
| `ron MODEL W L CORNER VGS VSB ?DIR?` | on-resistance of one finger of the enable switch, ohm |
| `resistor MODEL L CORNER ?DIR?` | ohms, MODEL such as res_high_po_2p85 |
| `mim MODEL W L CORNER ?DIR?` | farads of a square plate of MODEL, cap_mim_m3_1 or cap_mim_m3_2 |
| `corner NAME ?DIR?` | process, temp, res and cap of a corner, and the corner whose transistor tables it takes (devices) |

For the pfet, `at` and `vgs` take Vsg, Vsd and Vbs (which must be 0). id, gm, gds and gmbs are interpolated in their logarithm along Vgs, and linearly between two grid values of which either is not positive. Every other value, and every value along Vds and Vsb, is interpolated linearly (fT is gm over 2 pi cgg at the interpolated point). `vgs` inverts the interpolated id, so that `at` at the Vgs it returns gives back the current. ron is interpolated linearly, and the capacitance of a plate per area in its side length. A bias, length or side outside the grid, a current outside the range of id, a kind or corner that has no table, a crossing whose devices entry names no corner with tables of its own or a corner of another process or temperature, and a table with a missing field or a garbled number raise an error.

Between grid points, id of 20 fingers of nfet_01v8 W 5 um, L 0.15 um at tt is within 1 percent of ngspice at Vgs 0.82 V, Vds 0.5 V and Vsb 0.66 V. On its own, the 50 mV Vgs step puts id 1.7 percent low at Vgs 0.82 V (Vds 0.6 V, Vsb 0.7 V), and the 0.35 V Vsb step puts it 3.3 percent high at Vsb 0.66 V (Vgs 0.8 V, Vds 0.5 V).

## Stability

The package `lansize::stability` reads the output of the sp bench, joins it into one Touchstone file and computes the stability and noise figures at each frequency. The noise parameters are referred to 290 K.

| Command | Result |
| --- | --- |
| `readWrs2p PATH` | one dict a frequency (frequency, s) from a file that ngspice's `wrs2p` writes, s being S11, S21, S12 and S22 as {re im} pairs |
| `readCy PATH` | one dict a frequency (frequency, cy) from the `wrdata` file of Cy_1_1, Cy_1_2, Cy_2_1 and Cy_2_2 in A^2/Hz |
| `noiseParameters S CY Z0` | dict of fmin (a ratio), rn (ohm) and yopt ({G B} in S) |
| `joinRuns {S2P CY ...}` | the records of several runs in rising frequency, each with its noise parameters, or without them where CY is empty |
| `writeTouchstone PATH RECORDS COMMENTS` | a Touchstone 1.1 two-port, S in real and imaginary parts against 50 ohm, with its noise block when every record has noise parameters |
| `readTouchstone PATH ?NOISE?` | the records of a Touchstone two-port whose noise block covers every frequency of its S block, or, with NOISE 0, which has no noise block |
| `analyse RECORDS` | one dict a frequency of k, delta, mu, mu_prime, ga_db, nf_db and nm_db, from a 50 ohm source (nf_db and nm_db empty without noise parameters) |
| `least ROWS KEY` | the row of least KEY, the first of equal ones |
| `figures ROWS HZ` | mu_min, its frequency, k_at_mu_min, delta_at_mu_min, mu_prime_min, and noise_measure_db, nf_50ohm_db and ga_db at HZ unless HZ is empty |

A missing or empty file, a line with a field that is not a number or with too few fields, an option line other than S-parameters against 50 ohm, a frequency that does not rise, a noise block that is missing or shorter than the S block, and noise at another frequency than the S-parameters each raise an error that names the file and line. So do a unilateral two-port, for which K is not defined, and a noise measure asked for where the available gain is below 1.

## Drawn wiring

The package `lansize::parasitics` lumps the wiring of an extracted lna netlist, in the form that signoff extracts (section Wiring). `capacitances` sums the wiring capacitors between each pair of nets. `resistance NETLIST NET FEEDS LOADS` holds the feeding pieces at 0 V, draws an equal current from each load piece and returns the mean voltage of the loads over the whole current, so a strap fed from one end and loaded evenly along its length gives a third of its resistance. `lump` finds the terminals of the cell's devices by model, gate net and channel nets, and returns both with the resistance of each series path.

| Path | Feed | Loads |
| --- | --- | --- |
| s_m1, s_m2, s_rb | S of the input plates | sources of M1, gates of M2, RB and MSF |
| in_cin | the IN port | IN of the input plates |
| vb1_m1, vb1_m2c | VB1 of CB1 | gates of M1, gates of M2C |
| out_dev, out_res | the OUT port | drains of M2C and M3, ends of RL and RF |
| vss_m2, vss_m3 | the VSS port | sources of M2, sources of M3 |

A load that no wiring reaches, a wiring resistor between two nets, a value that is not a plain number, a missing port and a path without a terminal each raise an error.

drawn/generate.tcl draws nine variants of the cell in copies of the project, each a change of one count of drawn/base.spice (M2 with M2C at 128 and 240 fingers, M3 at 8 and 24, M1 at 10 and 24, 12 and 20 input plates), extracts each with `signoff extract` and writes their lumped wiring to drawn/lna.tcl. It also writes drawn/junctions.tcl, the junction parameters of nfet_01v8 and nfet_01v8_lvt for each process, read from the kit's model files. Neither file is edited by hand.

## Wiring

The package `lansize::wiring` measures what the drawn wiring of each net costs in noise figure, gain and input match. In the flat netlist that signoff extracts and simulates, a net is drawn as pieces named NET__suffix, joined by wiring resistors (`Rw0`, `Rw1` and so on) and loaded by wiring capacitors (`Cw0`...). The name of the net is the part before the first `__`, compared without case, and a port keeps its own name for one piece.

`bin/lansize unwire` writes a copy of such a netlist with the wiring of the named nets taken out. With `-resistance 1`, the pieces of each net are joined into one node, every wiring resistor between two of its pieces is removed, and every other element is connected to the joined node. A port net keeps the port's name. An inner net takes its own name, which only its own pieces can carry, so a testbench's `.nodeset` on the net still applies. With `-capacitance 1`, every wiring capacitor with a terminal on the net is removed, and one between two named nets is counted under the net of its first terminal. Both switches are 1 by default, and `all` names every net. The printed line gives the resistors and capacitors removed from each net, and the pieces joined.

The netlist must hold one `.subckt` with its `.ends`, and inside it only X, R and C elements. Continuation lines are joined. A net that does not occur, a garbled element line, a resistor or capacitor whose value cannot be read, a missing file and a missing `.subckt` or `.ends` each raise an error that names the line or the net.

`bin/lansize wiring` runs the study. At each corner, `signoff sim CONFIG noise ac --corner C --samples 0` is run once into build/wiring/C/signoff, and extracts the layout again there. Its decks of the two benches are then run again by ngspice in copies of their folders, with signoff's own start-up file, and the rerun of the unchanged copy must give the figures that signoff printed to within 0.01 dB, or the study stops. For each net, cells.spice is stripped in a further copy (build/wiring/C/BENCH/NET) and the deck is run there. A rerun fails on any ngspice error in its log, and on a warning that a `.nodeset` or `.ic` names a node that the netlist does not hold. No run is started after the first one that fails, and the study then stops with its message. The corners are those of the include file followed by those of CONFIG itself, and the nets are IN, S, X, G3, D2, OUT, VB1, VB3, VDD, VSS, P, Q, F and SB. `all` is added to any list that lacks it, and a net named twice is run once. Each run takes one ngspice thread, and 4 run at a time unless `-jobs` (1 to 8) sets another count. On the layout of commit 51f0ca4, a noise run on the extracted cell took about 10 s and an ac run about 7 s, and the study at ff_hot with the nets S, VSS and all took about 50 s with `-jobs 3`.

| Column | Contents |
| --- | --- |
| corner, net | the corner and the net taken out, `extracted` for the netlist as signoff ran it |
| resistors, capacitors | wiring elements removed from the netlist of the noise run |
| nf_db | noise figure of the noise bench, dB |
| gain_min_db, s11_max_db | least gain and greatest input reflection of the ac bench, dB |
| change | the figure before it less that of the extracted netlist at the same corner |

Below the table, each net's greatest cost over the corners is given. The cost is the extracted figure less the stripped one for the noise figure and S11, and the stripped gain less the extracted gain, so that wiring that does harm costs a positive amount. The wiring of every net, and of all nets together, must cost at most 0.3 dB of noise figure at every corner, and each net is marked met or missed against that limit. The report is printed and written to build/wiring/report.txt in either case, and the command then exits with status 1 when a net misses, with a message that gives the net, its cost and the corner.

