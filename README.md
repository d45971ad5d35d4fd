# asaro-match

asaro-match is a Tcl tool for analog designers who want their own figures for a kit's mismatch. It learns the area-scaling matching coefficients of a PDK from the kit's own statistical models, sizes a micropower threshold comparator from them, and draws, signs off and hands over that comparator on SKY130 and SG13G2.

The block is the threshold comparator, signed off on SKY130 and on SG13G2. On each kit it is sized by the tool from the fitted coefficients and the gm/ID tables of that kit (the reports "Sizing of the threshold comparator on SKY130" and "Sizing of the threshold comparator on SG13G2"), drawn by one Magic generator with a rules file for each kit, and judged by sign-off on the extracted layout at the nine corners of its limits file. The comparator needs 100 nA sunk from `ibias`, the current of one bias unit, and every row is signed off at exactly that current. The block draws eight units, so its supply current rises with the bias and its delay grows as the bias falls. `out` is valid only while VDD is within 10 percent of its nominal value and the bias has settled. On SKY130 it can read high on a rising supply below 1.62 V, so a brown-out use must hold its result with a power-on reset. The matching fit covers both kits: A_VT and the current-factor term of sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sg13_lv_nmos and sg13_lv_pmos, and the A-factor of the collector current of npn13G2 and of SKY130's npn and pnp devices, at 25, 50, 75 and 100 C, in `results/matching/` and in the report "Matching coefficients". Beside the thesis's area coefficient, each MOS coefficient gets the law that the kit's model text gives, and that law is what the sizing tool predicts with. On SKY130 that is the area law or the text's own geometry factors. SG13G2 draws W and L of each instance beside its area terms, so there every draw is carried to VT and beta through the device's own sensitivity at its geometry, measured on the kit's nominal model, and only the area coefficient is fitted. Everything that is not built or not met yet is listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the views and the layout from `sizes.tcl` and signs off the comparator |
| `make test` | builds every netlist and layout from source, runs the spot check of the matching fit, `signoff run` on each configuration and the tcltest suite, and prints `signoff/pending` |
| `make fit` | fits the matching coefficients of both kits at 25, 50, 75 and 100 C with 400 pairs a geometry or multiplicity, measures the SG13G2 sensitivities of VT and beta to every drawn parameter at each geometry of the fit and of the sizing grid, measures on SKY130 the share of a threshold draw that reaches VT (a study, `bin/asaro-match shares`), and writes `results/matching/` and the matching report |
| `make fit-spots` | simulates the spot list of each kit again and holds every seed and sigma to the tables that `make fit` committed, within 0.05 percent, and on SG13G2 every sensitivity at the spots to the committed table, as CI does |
| `make refit` | fits SG13G2's MOS coefficients at 25 C again at four more seeds, writes `results/matching/sg13g2_refit*.csv` with the spread of the five fits against their sampling errors, and rewrites the matching report (198 s for the committed run with `ASARO_JOBS=5`) |
| `make bench-fit` | times one deck of 400 pairs against one ngspice run a sample on one core, and adds the ratio to the matching report |
| `make gmid` | sweeps VGS of the kit's nmos and pmos at every drawn finger width and table length, at every corner of the kit's limits file, into `build/gmid/` (about 30 s a kit on 8 cores) |
| `make size` | sizes the comparator of one kit (`KIT=sky130`, the default, or `KIT=sg13g2`) from `results/matching/KIT.csv` and the gm/ID tables, and writes `sizes.tcl` and the sizing report |
| `make mc400` | runs sign-off's offset bench with 400 samples (seed 1) at the five Monte Carlo corners on the extracted layout and at tt on the schematic, for each kit, into `results/mc400/KIT.csv`; on SG13G2 it also runs the supply and delay benches at ff and 125 C over the same samples, into `results/mc400/sg13g2_ff_hot.csv`; it is not part of CI (32 minutes on SKY130 with `JOBS=6`, 26 minutes on SG13G2 with `JOBS=7`) |

The fit can also run for one kit, for example `tclsh bin/asaro-match fit --kit sg13g2 --temps 25 --pairs 200 --seed 3`, which prints its progress on stderr and writes `KIT.csv` (one row per MOS device, coefficient and temperature, with the thesis's area coefficient, its 95 percent interval and the smallest geometry at which it holds within 15 percent, and the kit's law with the interval of each term), `KIT_sigmas.csv` (one row per geometry, with the error of the plain area law there), `KIT_bipolar.csv` (one row per bipolar device and temperature), `KIT_bipolar_sigmas.csv` (one row per multiplicity, with its ideal region), `KIT_bipolar_sweeps.csv` (the VBE sweeps at k = 4), `KIT_bipolar_scan.csv` (the scan of every bipolar device of the kit) and, where the kit draws W and L, `KIT_sensitivities.csv` (VT, beta and their sensitivities to W, L and each area parameter at every geometry of the fit and of the sizing grid, one deck a geometry on the nominal model). The sigma of each geometry is cached under `build/fit/`, keyed by kit, device, geometry, temperature, pairs and seed, so a change to the regression alone reruns in seconds. Each deck is cached as soon as it ends, so a fit that is stopped resumes from the decks that had finished, and a cache file cut short by a killed write is not trusted. The simulations run in a pool of `ASARO_JOBS` workers, else `OMP_NUM_THREADS`, else one a core.

The sizing tool can also aim at another offset, for example `tclsh bin/asaro-match size --kit sky130 --offset-target 1.2`, which prints the constraint that binds when no sizing of its grid meets the target. Smaller targets serve while working, each for `KIT` (sky130 unless given): `make views` writes the schematic, symbol and benches into `designs/threshold_comparator/KIT/`, `make netlist` has xschem write `build/KIT/threshold_comparator.spice`, and `make layout` has Magic draw `build/KIT/threshold_comparator.gds` with the kit's own rc file. `make kits` builds the netlist, layout and rebuilt views of both kits side by side.

## Sign-off

The project's sign-off is the `signoff` command installed on the machine. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints on every run. No release is cut while that list holds a row.

CI runs `.ci/run`, which installs what is missing, calls `make test` and ends with the tcltest count. `make test` first builds, side by side, each kit's gm/ID tables, netlist and layout, reruns the sizing tool into `build/KIT/views` (sign-off holds the committed `sizes.tcl` to it), and runs the spot check of the matching fit (`make fit-spots`). It then runs `signoff run` on both kits and the tcltest suite.

CI does not run the fit. The held-out test and the 1/area fault read the sigma tables that `make fit` commits, and CI simulates a fixed spot list of each kit again at 25 C, 400 pairs and the committed seeds. The list holds, for each MOS device, a plain geometry (3 x 3 um), a narrow one (0.5 x 2 um), a short one (8 x 0.18 um) and on SG13G2 one drawn with `ng` fingers (12 x 6 um), then each bipolar device at k = 2 and one bipolar device a kit at k = 16, which the deck writer splits into two decks. Every spot's seed must equal the committed one and every sigma must lie within 0.05 percent of it, far below the 3.5 percent sampling error of a sigma. On SG13G2 the sensitivity deck of each MOS spot runs again too, and each of its figures must come back within 1e-4 of the committed value (or 1e-5 in its unit near zero), because it draws nothing at random. A change to the decks or the extraction that moves a sigma therefore fails CI until `make fit` has been run again and its tables committed. The spot records stay in `build/fit`, where the tests and sign-off's copies of the project find them.

Every figure below comes from the log of `.ci/run` on a clean clone with an empty HOME. The 2-core runs were held to two cores of this 8-core machine with `taskset`, so that the worker pool and sign-off both saw two cores. The run at abca0ab shared the machine with other work on the other cores, and the later ones ran alone. ce783c6 and df09db3 differ only in a check of the committed tables' reader, so their spread (741 and 787 s on two cores) is the machine's own.

| Commit | Cores | CI time | Kits and fit (cache or spots) | Sign-off rows and faults (SKY130, SG13G2) | tcltest |
|---|---|---|---|---|---|
| abca0ab, before the cut | 2 | 2284 s | 898 s (fit cache) | 818 + 72 s, 310 + 18 s | 166 s |
| ce783c6 | 2 | 741 s | 201 s (spots) | 210 + 43 s, 168 + 22 s | 97 s |
| ce783c6 | 8 | 357 s | 111 s (spots) | 50 + 37 s, 44 + 13 s | 100 s |
| df09db3 | 2 | 787 s | 224 s (spots) | 204 + 45 s, 185 + 21 s | 106 s |
| df09db3 | 8 | 323 s | 91 s (spots) | 52 + 33 s, 44 + 15 s | 87 s |
| 73f20de | 2 | 801 s | 232 s (spots) | 198 + 53 s, 161 + 27 s | 128 s |
| 73f20de | 8 | 339 s | 89 s (spots) | 48 + 37 s, 39 + 15 s | 109 s |

At 73f20de the spot check also simulates the sensitivities of the SG13G2 spots again, and the tcltest suite holds 361 tests where it held 321, among them the tests of the propagated law.

Before the cut the run spent its time in three places. The fit cache simulated every fit, edge and held-out geometry of both kits at 25 C (755 s for SKY130 and 143 s for SG13G2 on two cores). The benches found each trip point with 602 DC points, and under the HSPICE compatibility that sign-off sets on SKY130 every point is a fresh operating point, so a SKY130 offset run took 3.3 s of which the models took 0.4 s. The common-mode bench walked its grid one probe a step. The report "Searches of the benches" gives the trip search and the common-mode bisection that replaced them, with their figures against the old ones. CI now fits 60 minutes on two cores with room for the checks still to come.

The configurations in `signoff/` include locked copies of the specification's limits files, which are never edited. The planted faults that sign-off must catch are patches under `tests/faults/`.

## Tools

The project runs on a Debian machine with these tools on the PATH and the kits under `PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `tclsh` 8.6 with tcllib | the tool itself and the tcltest suite (`.ci/run` installs Debian's `tcl` and `tcllib` where missing) |
| `xschem` | schematic netlists |
| `ngspice` | simulation |
| `magic` | layout generation and extraction |
| `netgen` | LVS, through sign-off |
| `klayout` | DRC, through sign-off, and bounding boxes in the layout tests |
| `signoff` | sign-off of every block |
| `gnuplot` | the plots of the matching report, for `make fit` only (Debian's `gnuplot-nox`) |

## Layout of the repository

| Path | Contents |
|---|---|
| `bin/asaro-match` | command line |
| `lib/asaro/` | the Tcl package: kit table, limits reader, sizes reader, instance list, schematic and bench writers, ngspice runner and pool, model scan, MOS and bipolar pair decks, sensitivity decks, fit, spot check and matching report, gm/ID tables, sizing tool and the 400-sample run |
| `layout/` | Magic Tcl layout generator, its footprint procedure, and one file of layers and rules for each kit |
| `designs/threshold_comparator/KIT/` | sizes, generated schematic, symbol and benches |
| `results/matching/` | coefficient, sigma and SG13G2 sensitivity tables and the SKY130 threshold shares from `make fit`, the refits at other seeds from `make refit`, and the speed figures from `make bench-fit` |
| `results/mc400/` | offset sigmas of the 400-sample run from `make mc400`, with the sizes it ran on, and on SG13G2 the worst output-high level and rising delay at ff and 125 C |
| `signoff/` | sign-off configurations, locked limits copies and `pending` |
| `tests/` | tcltest files, `cases/` (inputs written for the tests), `fixtures/` (files from elsewhere) and `faults/` |
| `doc/` | design review table, matching report and its plots, sizing reports of both kits, and the searches of the benches against those they replaced |
