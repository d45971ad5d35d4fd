Design review of the plan
=========================

The plan was read before any design work by six readers who had only the requirements, the plan and the limits files, and a second reading of the plan added one case. A later reading of the plan's changes (the edge terms of the fit, the structure rule, the crossings and the power-up ramp) gave the R3 cases, the reading of the StrongARM comparator and the CI budget on two cores gave the R4 cases, and the reading of the SG13G2 law by propagation gave the R5 cases. The table holds those that the work so far answers. Each finding keeps its identifier. The table gives the failing case in short, its severity, what was done about it, and the test or run that covers it. Where that test does not exist yet, the table says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 27 27

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - An unweighted fit of the SKY130 nfet through the origin, dominated by 1 x 1 um, predicts the 3 x 3 and 12 x 6 um pairs 16 and 26 percent high.
     - serious
     - The fit is weighted by 1/sigma^2 through the origin and starts at 2 x 2 um, with 0.5 x 0.5, 1 x 1 and 2 x 1 um reported apart. In ``make fit`` the SKY130 nfet predicts 3 x 3 and 12 x 6 um 1.1 and 7.2 percent high at 25 C, with residuals of +97, +12 and +16 percent at 0.5 x 0.5, 1 x 1 and 2 x 1 um.
     - ``tests/matching.test`` (held-out geometries of all four devices within 15 percent at 25 C, on the 400-pair sigmas that ``make fit`` commits, judged on the kit's law since R3-2), the spot check of those sigmas in CI (R4-6), and ``make fit`` at four temperatures.
   * - DR-2
     - Full dummy units and rows put the cell near 3100 um2, over the 3000 um2 row.
     - serious
     - The pair is drawn as 32 fingers of 10.5 um per side in four rows, with one dummy finger at each row end and short dummy rows. The footprint procedure gives the bounding box from the generator's own pitches.
     - The area row in sign-off, and ``tests/layout.test`` (footprint against the drawn box within 5 percent).
   * - DR-3
     - No bench failed a block with ``inp`` and ``inn`` swapped.
     - serious
     - ``inp`` drives ``MP1`` on the diode side. The offset crossing is taken on the rising edge of ``out`` only, and the output rows fix the sense.
     - The output rows in sign-off, ``tests/benches.test`` (a netlist copy with swapped inputs gives no ``vos_mv`` and fails the output rows) and ``tests/schematic.test`` (``inp`` drives the diode side).
   * - DR-4
     - The range at the skewed corners ran only at 27 C.
     - margin
     - The limits run both skewed corners at -40 C and 125 C. The sizing constraints are not built yet.
     - The common-mode rows at all nine corners in sign-off. ``make crossings`` is not built yet (``asaro:crossings``).
   * - DR-5
     - The top of the range at ss, -40 C and VDD - 10 percent had no stated margin.
     - margin
     - The sizing tool holds the top of the range at VDD - 10 percent at every corner, from the VSG of the pair and the source-drain voltage at which the tail unit keeps 90 percent of its current, and states its margin. For the committed SKY130 sizes it predicts 0.908 V at sf and -40 C against 0.9 V, a margin of 0.9 percent, and this constraint has the least slack of all (the report "Sizing of the threshold comparator on SKY130"). On SG13G2 the same constraint binds too, at 0.689 V at ss and -40 C against 0.6 V, 89 mV above the row, where the plan's feasibility run on SG13G2 kept 8 mV (the report "Sizing of the threshold comparator on SG13G2").
     - The sizing report, and ``tests/sizing.test`` (the constraint just past its limit, and the predicted top against the common-mode bench at sf and -40 C at nominal supply). The crossing itself is not simulated yet (``make crossings``, ``asaro:crossings``).
   * - DR-6
     - The common-mode bench at 0.1 mV steps would take CI over 60 minutes on two cores.
     - serious on 2 cores
     - The common-mode bench works on a grid of 10 mV, finds each end of its range by bisection on that grid, and narrows each crossing in steps of 10, 1, 0.1 and 0.01 mV. The trip search of the other benches narrows a 10 mV sweep in decades to 0.01 mV (R4-1). The 1/area fault reruns only the regression, on the committed sigmas.
     - The measured CI time of each change, in the README.
   * - DR-7
     - The stretch route lowers the pair's VSG by 31 mV at 125 C and lifts the bottom of the range past its headroom.
     - serious for the stretch sizing
     - The sizing tool checks every sizing against the footprint, both ends of the range at every corner and the delay before it quotes a figure. At 1 mV it finds no sizing in its grid that keeps the delay row, and three stretch attempts were drawn and signed off (the sizing report, section "Stretch attempts").
     - The sizing report, and the stretch row in sign-off (``asaro:sky130:stretch:offset_sigma``).
   * - DR-8
     - A scan that reads comments or stops at the first ``.param`` misreads the nfet's mismatch term.
     - margin
     - The scan skips comments and follows ``.param`` chains to the instance parameter. It finds the nfet term through ``swx_vth`` and ignores the commented ``deltox`` and ``mulu0`` lines.
     - ``tests/models.test``, on a fixture of the kit's real nfet_01v8 and pfet_01v8 lines, on the kit files themselves and on a ``nokit`` case with no statistical call.
   * - DR-9
     - SG13G2's per-instance W and L terms make A_beta fit narrow devices poorly.
     - minor
     - A study point at 3 x 10 um is reported beside the acceptance. In ``make fit`` the SG13G2 current factor comes out 1.28 (nmos) and 1.58 (pmos) times the factuo constant, and at 3 x 10 um the measured sigma is 40 and 45 percent above the fitted line. The kit's law of R3-2 takes the W and L draws as width and length terms.
     - The report "Matching coefficients", and ``tests/matching.test``, which checks the spread at 16 x 8 um against factuo and the W and L draws by hand.
   * - DR-10
     - With ``ibias`` open, ``out`` is undefined.
     - minor
     - The inverter's pull-up runs through ``ML``, which the plan expected to pull ``out`` low without bias. The measurement says otherwise: ``out`` settles between 1.15 and 1.78 V at the nine corners, because leakage through the pair lifts ``n1``, ``MN3`` holds ``n2`` low and ``out`` floats on the off-state leakage of ``ML`` (``make no-bias``). The datasheet is to state that ``ibias`` must be present whenever ``out`` is used.
     - The stretch row ``output_without_bias`` in sign-off, missed and listed (``asaro:sky130:stretch:output_without_bias`` and ``asaro:sg13g2:stretch:output_without_bias``). The datasheet is not built yet (``asaro:views:datasheet``).
   * - DR-11
     - A corner whose mismatch silently stays off, or an extractor that merges fingers, would not be caught.
     - margin
     - ``make mc400`` runs sign-off's offset bench with 400 samples at the five Monte Carlo corners on the extracted layout and at tt on the schematic. The extracted tt sigma is compared with the schematic's, and sign-off's 40-sample tt sigma with the extracted 400-sample one, each within three standard errors of the two estimates. On the committed SKY130 sizes the extracted tt sigma is 1.251 mV against 1.199 mV on the schematic (ratio 1.04, bound 0.15), and sign-off's 40-sample tt sigma is 1.453 mV against the extracted 1.251 mV (ratio 1.16, bound 0.36), from ``make mc400`` (seed 1) and ``make test``. On the committed SG13G2 sizes (those of the propagated law) the extracted tt sigma is 0.707 mV against 0.704 mV on the schematic (ratio 1.00), and sign-off's 40-sample tt sigma is 0.765 mV (ratio 1.08 to the extracted 400-sample figure), from ``bin/asaro-match mc400 --kit sg13g2`` (seed 1) and ``signoff run``.
     - ``tests/mc400.test`` on the committed run of each kit, which fails when that run was made on other sizes than the committed ones.
   * - DR-12
     - ``MN3`` scaled with the mirror's area takes the delay to 9.3 us.
     - serious for the sizing tool
     - ``MN3`` takes the mirror's sizes. The sizing tool predicts the delay of both edges at the three common-mode levels at every corner from the steered pair current, the drain capacitances and the gate charge of ``MN3`` in the tables, and scales it by 1.114, the ratio of sign-off's extracted worst delay to the model's on the feasibility sizes. For the committed sizes it predicts 4.17 us at sf and -40 C, and sign-off measures 4.13 us at ss, -40 C and 0.9 V. On SG13G2 that ratio left the model 18 percent below sign-off's 2.86 us at fs, 125 C and 0.6 V, so SG13G2 takes its own ratio of 1.356, fitted to that run on the tool's sizes with ``MN4`` at 0.3/2 um. On the committed sizes, which differ only in ``MN4`` (0.3/4 um), the model times 1.356 gives 2.90 us and sign-off 2.90 us, so this is a fit and no independent check. Against our own schematic bench at fs, 125 C and 0.6 V the model's falling edge is 13 percent low and its rising edge 27 percent low, outside the 25 percent of the test and listed (``asaro:sizing:delay:sg13g2:rise``). The delay row keeps 42 percent.
     - The delay row at three common-mode levels in sign-off, and ``tests/sizing.test`` (the model against our own schematic bench within 25 percent on both edges, at ss, -40 C and 0.9 V on SKY130 and at fs, 125 C and 0.6 V on SG13G2).
   * - DR-13
     - The offset at ff and -40 C runs at 1.60 to 1.71 mV, with a few percent chance of a 40-sample miss.
     - margin
     - The sizing tool predicts the offset at every Monte Carlo corner with that corner's gm/ID, and sizes for 1.6 mV at the worst (the limit less 20 percent), because no sizing of its grid reaches 1.5 mV with 10 percent margin on the delay and the range. For the committed sizes it predicts 1.30 mV at tt and 1.555 mV at ff and -40 C, and the 400-sample run gives 1.251 and 1.493 mV (``make mc400``), 3.9 and 4.1 percent below. Sign-off's 40 samples give 1.76 mV at ff and -40 C (``make test``), 18 percent above the 400-sample figure, which is the sampling spread this finding warned of. On SG13G2 a sizing of the grid meets the stretch row's 1 mV less 20 percent, so the tool sizes for 0.8 mV there. With the propagated law (R5-1) it predicts 0.711 mV at tt and 0.772 mV at ff and 125 C for the instances of the extracted layout, and the 400-sample run gives 0.707 and 0.744 mV, 0.6 and 3.8 percent below the prediction (the report "Sizing of the threshold comparator on SG13G2" gives all five corners and the schematic). Sign-off's 40 samples give 0.793 mV at ff and 125 C (``signoff run``), which meets the stretch row as well.
     - The offset row in sign-off, and ``tests/sizing.test`` (the prediction against the 400-sample run within 25 percent, at tt and at ff and -40 C on SKY130 and at tt on SG13G2).
   * - DR-14
     - A worker pool sized by the core count ignores the cores that sign-off grants.
     - margin
     - The pool takes ``ASARO_JOBS``, then ``OMP_NUM_THREADS``, then the core count. The 1/area fault sits in the SKY130 configuration only and reruns the regression on the committed sigmas. A bipolar deck holds at most 6400 instances, so the pairs at k = 16, 24 and 32 run as two to four decks, each with its own seed.
     - ``tests/ngspice.test`` (the pool size and a failed run among good ones), ``tests/matching.test`` (the split of k = 24 and 32 into four decks of 100 pairs with four seeds), and the measured CI time in the README.
   * - DR-15
     - Seeds set in ``.control`` leave the kits' draws unfixed, and one seed for all decks repeats the draws.
     - serious
     - ``.option seed`` in each deck, with a seed of its own for every device and geometry and the same seed at every temperature.
     - ``tests/matching.test`` (a rerun with the same seed draws the same pairs, and two spot geometries draw uncorrelated ones), and the spot check in CI, which holds every spot's seed to the committed one.
   * - DR-16
     - The DC-only range includes points where the tail has collapsed.
     - margin
     - The common-mode bench also needs the supply current at the trip point within 10 percent of its mid-range value.
     - The common-mode rows in sign-off.
   * - DR-17
     - A layout that does not read the sizes would let a fault change only the schematic.
     - margin and fault coverage
     - The schematic writer and the layout generator draw from one instance procedure, which reads ``sizes.tcl``, and the circuit faults patch that procedure. The gm/ID tables are swept at the finger widths of the kit table, the sizing tool chooses only among them, and the sizes reader refuses any other finger width.
     - The two circuit faults in sign-off, ``tests/sizes.test`` (a finger width that the tables do not hold), and the committed ``sizes.tcl`` checked as rebuilt by sign-off.
   * - DR-18
     - A failed ``meas`` exits 0 and can void a binding figure.
     - serious
     - Measures that a search expects to miss are listed in ``may_fail``, and ``tpd_small_us`` feeds no line of ``tpd_us``.
     - The delay and common-mode rows in sign-off, ``tests/benches.test``, which counts the values it expects, and ``tests/ngspice.test``, in which a log that lacks a value, repeats it or prints no number fails. The pool fails on a run that ngspice ends with an error, and the fit's table reader on a missing, short or garbled table.
   * - DR-19
     - A plain inverter draws 0.9 to 3.3 uA within 1 mV of the trip point and settles high without bias.
     - serious
     - The pull-up runs through one bias unit ``ML``, and the supply bench prints the peak current of a sweep over +-2 mV around the trip point. On the extracted layout the peak is 0.80 uA at the worst corner (``make test``). A lost bias still leaves ``out`` high (see DR-10).
     - The supply row in sign-off, and the stretch row ``output_without_bias``, which is missed and listed.
   * - DR-20
     - Devices below the kit's minimum simulate silently, and SG13G2's ``mm_ok`` can turn one device of a pair off.
     - margin
     - The kit table holds each device's size limits, the sizes reader refuses a finger below them, and the pair decks refuse a geometry below them and draw SG13G2 devices wider than 10 um with fingers. The scan reads the mismatch section that the fit loads, and each fitted threshold of a plain area term is compared with the square root of 2 times the kit's constant (0.974 to 0.984 in ``make fit``).
     - ``tests/sizes.test``, ``tests/matching.test`` (a geometry below the minimum, the fingers, and the thresholds within 10 percent of the constants) and ``tests/models.test``.
   * - DR-21
     - Fault patches against generated sizes stop applying, and a 1/area patch that swaps only the regressor is caught in 75 percent of seeds.
     - margin
     - The circuit faults patch the instance procedure. The 1/area patch replaces the one area law that the thesis's coefficient, the area term of the kit's law and their predictions share.
     - The faults check in sign-off. With the kit's law the 1/area fault misses at 12 x 6 um by 21 to 86 percent on every fitted MOS coefficient of both kits, the SG13G2 pmos current factor by the least (-21.5 percent), because its W and L terms are no longer fitted and cannot take up the wrong area law (R5-2), and every bipolar A-factor misses at k = 24 (the patch applied to a copy of the library, on the tables of ``make fit``).
   * - R2-1
     - On SG13G2, leakage of ``MN4`` at ff and 125 C could cancel the 100 nA pull-up of ``ML`` in a part 2.3 sigma off.
     - margin, smaller than stated
     - One device at one corner was simulated first (``make mn4-leakage``). At ff and 125 C ``MN4`` at the plan's 0.3/0.5 um leaks 18.7 nA, not the 60 nA that scaling from 20/2 um gave, and 46.6 nA with its threshold 4 sigma (40 mV) low, against 101 nA from one ``ML`` unit at half the supply. On SKY130 ``MN4`` (0.5/1 um) leaks 0.02 nA there. The sizing tool now holds this as a constraint: at ff and 125 C the off-state current of ``MN4`` with its threshold 4 device sigmas low by the kit's A_VT law must stay at most 20 percent of one ``ML`` unit. It is simulated with the drain at the full supply, as ``out`` high holds it, because the gm/ID tables hold the drain at half the supply, where drain-induced barrier lowering leaks less (17.0 against 20.1 nA at 0.3/2 um). On SG13G2, with the thresholds of the propagated law, the tool refuses 0.3/0.5 um (46.1 nA) and 0.3/1 um (33.0 nA) and takes 0.3/2 um (19.3 nA). The additive law before it put the threshold of the narrow ``MN4`` higher, refused 0.3/2 um (20.1 nA) and took 0.3/4 um (11.3 nA). Its nominal figure at 0.3/0.5 um is the study's 18.72 nA. Over 400 samples at ff and 125 C on the extracted layout of the 0.3/2 um ``MN4`` the worst output-high level is 1.187 V against the 1.08 V row and the worst rising delay 1.29 us against 5 us (``bin/asaro-match mc400 --kit sg13g2``, seed 1).
     - ``tests/sizing.test`` (the constraint just past 20 percent both ways, the inverters tried in order, a list that never holds, and the leakage deck against the gm/ID table at half the supply), ``tests/mc400.test`` (the committed hot-corner run on the committed sizes, every sample within the output-high and delay rows), the report "Sizing of the threshold comparator on SG13G2", and the output-high and delay rows in sign-off at ff and 125 C.
   * - R3-2
     - An additive law sigma^2 = A^2/(W L) + B_W^2/W^2 + B_L^2/L^2 is not SKY130's form, and a term with nothing behind it fits negative in about half of all seeds.
     - serious
     - Each coefficient takes the form that its model text gives, chosen by the model scan: the W and L draws propagated through the device's own sensitivities where the kit draws W or L of each instance (SG13G2, since R5-1; the additive form stands beside it as a comparison), the text's own geometry factors where the area term carries them (the SKY130 nfet), the area law where the term is a plain area constant (the SKY130 pfet). The text below gives the additive law as it was fitted before R5-1. The law is fitted to four edge geometries (0.5 x 2, 0.5 x 8, 16 x 0.15 and 16 x 0.35 um) beside the six of the area fit, with every square held at zero or above, and a term whose 95 percent interval includes zero reads "not resolved" with its upper bound. In ``make fit`` the law predicts every held-out geometry of both kits within -9.4 to +5.8 percent at all four temperatures, where the area law misses by up to 23 percent on the SKY130 nfet and the SG13G2 nmos threshold at 8 x 0.18 um, and by up to 65 percent on the SG13G2 current factor. At 25 C the width term of both SG13G2 thresholds is not resolved (below 1.10 and 0.41 mV um), and the SG13G2 current factor comes out at A = 0.718 and 0.485 %um, B_W = 0.568 and 0.495 %um and B_L = 0.221 and 0.282 %um (nmos and pmos), against 0.707, 0.467, 0.566 and 0.283 %um from the kit's constants. The sizing tool predicts with the law, one instance a finger as the extracted layout holds the devices. Every term carries a 95 percent interval from the sampling error of its sigmas, widened by the residuals where they pass a chi-square test at 5 percent. Refits of SG13G2 at 25 C at four more seeds (``make refit``) give a spread of 1.27 times the fits' sampling error, pooled over the four area coefficients, and 1.30 over the additive law's four area terms (1.15 over the propagated law's), inside the band of 0.66 to 1.34 that 16 degrees of freedom allow.
     - ``tests/matching.test``: the held-out test of the law at 3 x 3, 12 x 6, 1 x 4, 8 x 0.18 and 16 x 3 um on both kits, the regression against a hand calculation, a case whose unconstrained square is negative, the grid of aspect ratios 1 and 2 refused, a condition number just past its limit, and the law's terms against the kits' constants by hand. ``tests/intervals.test``: the intervals of both regressions against hand calculations with equal and unequal counts of pairs and with residuals past the chi-square test, an edge term whose interval includes zero, and the committed refits rebuilt from their sigmas, which an error off by a factor of 2 either way would take outside the band.
   * - R3-6
     - CI with both kits and the new checks could pass 60 minutes on a 2-core machine.
     - margin on 8 cores, serious on 2
     - Every CI change reports its measured time. With the SKY130 block alone CI took 1479 s on all 8 cores of this machine, 1567 s held to 6 cores and 3391 s held to 2 cores. With the SG13G2 block beside it, and each kit's views built beside the fit cache, CI took 1350 s on 8 cores, 1628 s on 6 and 3601 s on 2 (``.ci/run`` on clean clones, the 6-core and 2-core runs side by side with ``taskset``), and 2284 s on 2 cores alone at ``abca0ab``. The cut of R4-1 took the 2-core run to 741 s and the 8-core run to 357 s at ``ce783c6``, so the project no longer needs 8 cores.
     - The measured CI time in the README and in each closing note.
   * - R4-1
     - The two StrongARM sign-offs need 40 to 52 minutes of simulator time on two cores, and CI already took 2284 s on two cores without them, so CI would end far past 60 minutes.
     - serious on 2 cores
     - CI makes room before the StrongARM comes. The held-out test and the 1/area fault read the sigmas that ``make fit`` commits, and CI simulates only a spot list again (R4-6). The offset, supply, delay and supply-shift benches narrow a 10 mV sweep in decades to find the trip point, 63 DC points where they solved 602, and the common-mode bench finds the ends of its range by bisection on its grid. Rerun on sign-off's own run folders, the new trip search moves no figure by more than 0.0044 mV in the trip point, 0.0005 uA in the peak supply current and 0.0026 us in the delay, and the bisection gives the same range at all nine corners of both kits (the report "Searches of the benches"). CI took 741 s on two cores at ``ce783c6`` against 2284 s at ``abca0ab``, with every row, sample count, corner and fault unchanged and one fault added. The StrongARM's own savings (one offset bench for both Monte Carlo rows, those rows at three corners in CI, the trip followed from code to code) come with its benches.
     - The measured CI time on two and eight cores in the README and in each closing note.
   * - R4-6
     - A spot list of one fit and one held-out geometry a device cannot cover the plain, ``ng`` and narrow paths of the deck writer together, so a writer fault on an uncovered path would pass where the full re-simulation at 25 C caught it.
     - minor, but it would weaken what CI catches
     - The spot list takes, for each MOS device of each kit, a plain geometry (3 x 3 um), a narrow one (0.5 x 2 um), a short one (8 x 0.18 um) and on SG13G2 one drawn with ``ng`` fingers (12 x 6 um), each bipolar device at k = 2, and one bipolar device a kit at k = 16, which the writer splits into two decks. Each spot's seed must equal the committed one, and each of its sigmas must lie within 0.05 percent of the committed one.
     - ``tests/spots.test`` (every path on each kit's list, a sigma 0.1 percent off in either sense fails and 0.01 percent passes, just past and just inside 0.05 percent, a missing spot row, another seed, a missing figure and a garbled, short or foreign table), and the fault ``ng_width_per_finger`` in the SG13G2 sign-off, which gives each ``ng`` instance the width of one finger and must fail the spot check (the spots at 12 x 6 um move by 41 to 50 percent).
   * - R5-1
     - Both devices of a pair draw their own W and L, so a law that adds each one-sigma W and L shift once to a pair-difference coefficient predicts the SG13G2 pair's beta mismatch 32 percent low and the narrow short nmos 17 percent low.
     - serious
     - The SG13G2 law is sigma^2 = (S_A A)^2/(W L) + 2 (S_W sigma_W)^2 + 2 (S_L sigma_L)^2 for a pair, with sigma_W and sigma_L (4 and 2 nm) read from the model text and the sensitivities measured on the kit's nominal model at each geometry: one deck a geometry, W and L moved one spread up and down, ``delvto`` and ``factuo`` altered by 1 mV and 1 percent on the model's own instance, and VT and beta taken by the extraction of the pair decks. With the kit's constants and no fitted term the law gives the SG13G2 pair (pmos 160/0.75 um in one instance of 16 fingers) 0.364 percent of beta mismatch and 0.297 mV of VT mismatch against 0.345 percent and 0.289 mV from 400 pairs (+5.6 and +2.7 percent), and the nmos at 0.6 x 0.16 um 2.37 percent and 18.35 mV against 2.48 percent and 18.06 mV (-4.4 and +1.6 percent). Without the factor 2 the pair's beta falls to 0.259 percent, 25 percent low.
     - ``tests/sensitivity.test``: the law from the kit's constants alone within 15 percent of 400 pairs at both geometries, the pair's beta without the factor 2 more than 15 percent off, the law against a hand calculation, beta's sensitivities against 1/W and 1/L at 8 x 8 um, VT's slope with L near zero there and above 1 mV/nm at 16 x 0.15 um, and a garbled, short, repeated or missing sensitivity table refused. The spot check in CI simulates the sensitivities of every SG13G2 spot again and holds them to the committed table.
   * - R5-2
     - For beta S_W is within 2 percent of 1/W, so on the fit geometries a free W scale trades against A_beta, and with the 1/area patch such a fit sets A_beta near zero and still predicts every beta held-out geometry within 15 percent. The patch would then be caught only through A_VT.
     - serious
     - Only the area coefficient is fitted. The W and L terms are taken exactly as the sensitivities and the model text give them, and a fit with free scales on both stands in the coefficient table as a diagnostic only (at 25 C the beta scales come out 1.00 and 1.01 on the nmos and 0.997 and 0.999 on the pmos, and the VT width scale is not resolved because that term is too small to see). In ``make fit`` the fitted A_beta is 0.973 (nmos) and 0.976 (pmos) of the square root of 2 times the kit's ``factuo`` constant, and A_VT 0.985 and 0.989 of the same for ``delvto``. The 1/area patch on a copy of the library makes A_beta miss at 12 x 6 um by -36 percent (nmos) and -22 percent (pmos).
     - ``tests/matching.test``: the 1/area patch applied to a copy misses held-out A_beta on both SG13G2 devices, the law's A_beta against the kit's constants within 10 percent, and the held-out test at every geometry of both kits. The ``fit_one_over_area`` fault in sign-off.
   * - R5-3
     - The SG13G2 pair drawn as one instance of 16 fingers and as sixteen instances differ about fourfold in their beta mismatch, because each instance draws its own W and L, and the kit's LVS device class carries no ``ng`` to tell the two apart.
     - minor
     - The sizing tool predicts with the law for the instances that each netlist holds, and the sizing report compares each with ``make mc400``. The layout generator draws every finger as an instance of its own and the schematic writer one instance of the whole width in its fingers. At 160/0.75 um the kit's law gives the pair 0.364 percent of beta mismatch as one instance of 16 fingers and 0.100 percent as sixteen instances. The SG13G2 sizes changed with the law (the pair from 160/0.75 to 160/0.5 um, ``MN4`` from 0.3/4 to 0.3/2 um), and sign-off passes on them.
     - ``tests/sizing.test``: the netlist reader on good, garbled, short and multiplied instances and on a netlist without a pair side, the two figures above against a hand calculation, and the instances read from sign-off's extracted netlist and from the schematic netlist of both kits against those that the sizing takes, with the same offset at all five Monte Carlo corners.
