# basalt-weave

basalt-weave designs `lna_cgcs`, a forward-body-biased, current-reuse common-gate/common-source UWB LNA for 3.1 to 10.6 GHz at 0.65 V on IHP SG13G2, after LNA1 of *On the Use of Forward Body Biasing Technique for Low Power Ultra-Wideband Low Noise Amplifiers Design and Implementation* (section 3.1). Its cells are drawn by `weave`, a Rust layout generator that reads one placement file per cell (`cells/<cell>/place.toml`) and writes the cell's SPICE subcircuit, GDS (gds21) and LEF (lef21), so the netlist that is simulated and the layout that is verified come from one description. The sizing study (sizing/, doc/sizing.md) sets the block's devices, networks and bias at schematic level, and the primitives are signed off on their extracted netlists.

## Quick start

```
make          # builds weave, every cell into build/<cell>/, and the Python environment in .venv
make test     # Rust, study, check and bench tests, the own layout checks, the sizing check and the primitives sign-off
```

Both run from a clean clone in a shell of the machine with `PDK_ROOT=/opt/pdk`, an empty HOME and the system PATH `/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin`, which holds no cargo. In a clean clone of commit d6f2e5b with that environment, pinned to six cores while a CI run used the other two, `make` took 41 s and `make test` 1141 s and passed, ending in SIGNOFF PASS (2026-12-25). Only a last line of `SIGNOFF PASS` from `signoff run` is signed off, and `make test` fails on any other verdict.

### Prerequisites

| prerequisite | comes from | needed by |
|---|---|---|
| Rust toolchain (cargo, rustc) | the machine: rustup's 1.95 in /root/.cargo/bin with RUSTUP_HOME=/root/.rustup, which the Makefile finds when PATH has no cargo; where neither has one, `apt-get install cargo` gives Debian's 1.85.1, which built weave and passed its Rust tests in a probe of 2026-12-25, and .ci/run installs it so | `make`, every target that builds cells, `make test-rust` |
| Python 3 with venv (3.11 or 3.13) | the machine (python3-venv, which .ci/run installs when it is missing) | `make venv` and every Python target |
| Python packages (klayout, pytest, NumPy, SciPy, matplotlib) | PyPI, pinned in requirements.txt, installed into .venv by `make` | the study, the checks, the benches and their tests |
| make, git | Debian, installed by .ci/run when missing | everything |
| ngspice 45 | the machine (/usr/local/bin) | `make sizing`, `make sizing-check`, `make sizing-mismatch`, `make test-sizing`, `make test-benches`, `make signoff` |
| KLayout with its Python module | the machine (/usr/local/bin/klayout for `klayout -zz`); the module comes from requirements.txt | `make checks`, `make test-checks`, the fault scripts |
| Magic and netgen | the machine (/usr/local/bin) | `make signoff` (extraction and LVS) |
| the kit ihp-sg13g2 0.3.0 | the machine, under `$PDK_ROOT` (/opt/pdk) | every simulation and check |
| `signoff` | the machine (/usr/local/bin/signoff), used as it is | `make signoff` |

Where the Makefile finds no cargo, it stops before building anything with one line that names the missing toolchain and `apt-get install cargo`.

## Status

weave is built with its placement reader, netlister, GDS and LEF writers, cells placed in cells (kind `cell`, doc/primitives.md, Placed cells; no cell of cells/ uses it yet) and the primitives mos_array, isolated_nmos, pair, mirror, substrate_ring, isolation_ring, rppd_strip, rhigh_strip and cmim_bank (doc/primitives.md). The eight own layout checks of doc/checks.md are built and run on every cell. The sizing study (doc/sizing.md) holds the device study (the body-effect fit, the input device and the budgets at five crossings) and the stage and network study (the stages, the output networks and their retune, the transistor bias with its replica sized against mismatch, midpoint servo and body-bias generators with their clamp, the noise budget, the start-up ramps and the stability sweep, every table at the locked corners with their passives and at three gate-loop inductances), with the lumped inductor model models/inductor.spice and the study's schematic sizing/lna_cgcs_study.spice. The bias cell lna_bias, the block lna_cgcs, the block's benches and the hand-over are not built yet.

### Cells

Each cell is signed off by `signoff run signoff/primitives.toml` (DRC with the kit's deck, Magic and netgen LVS, extraction, the LEF check, the fbb bench on the extracted netlists at tt, ss and ff, the match bench over 20 mismatch samples at tt, the passives bench at tt, ss and ff, and the planted faults). The run of `make signoff` in CI's clean-clone run of commit 5360606 on 2026-12-25 ended in SIGNOFF PASS with the figures below, with its report in build/signoff/primitives/.

| cell | what it holds | DRC, LVS | area (um2) |
|---|---|---|---|
| prim_nmos | mos_array, 8 x 2 um sg13_lv_nmos at l 0.13 um | clean, 10 devices | 27.17 |
| prim_pmos | mos_array, 8 x 2 um sg13_lv_pmos at l 0.13 um | clean, 10 devices | 33.46 |
| prim_nmos_rf140 | mos_array, 70 x 2 um sg13_lv_nmos at l 0.13 um | clean, 72 devices | 159.34 |
| prim_isonmos | isolated_nmos, 20 x 2 um sg13_lv_nmos at l 0.13 um in an isolated p-well with its own body, ring and substrate pins | clean, 22 devices | 145.01 |
| prim_guarded | mos_array of 8 x 2 um sg13_lv_nmos inside a substrate_ring and an isolation_ring on the supply | clean, 10 devices | 76.09 |
| prim_pair_id | pair, interdigitated ABABABAB, 2 x 8 fingers of 2 um sg13_lv_nmos at l 0.13 um | clean, 18 devices | 63.15 |
| prim_pair_cc | pair, common-centroid ABAB over BABA, 2 x 8 fingers of 2 um sg13_lv_nmos at l 0.13 um | clean, 20 devices | 88.60 |
| prim_mirror_p | mirror 1:4, BBABB over BBABB, units of 2 fingers of 1 um sg13_lv_pmos at l 1 um, reference 4 and output 16 fingers | clean, 24 devices | 151.87 |
| prim_rhigh_10k | rhigh_strip, two 1 x 3.275 um strips in series (10 kOhm, the body feed), a dummy strip at each side | clean, 4 devices | 49.53 |
| prim_rppd_1k | rppd_strip, two 1 x 7.51 um strips in parallel (1 kOhm), a dummy strip at each side | clean, 4 devices | 85.36 |
| prim_cmim_2p | cmim_bank, 2 x 2 cap_rfcmim units of 18.205 um (2 pF), each over its own PWell block in a substrate tie grid | clean, 4 devices | 2680.1 |
| lna_cgcs | not built: the study's design is in cells/lna_cgcs/sizes.toml | | |

| row of signoff/primitives.toml | limit | worst figure on the extracted netlist | state |
|---|---|---|---|
| iso_ibody, body current of prim_isonmos at 0.45 V forward bias | at most 2 uA | 0.0336 uA (ff, 85 C, 0.585 V) | met |
| iso_vth_shift, threshold drop from 0 to 0.3 V forward bias | at least 30 mV | 43.9 mV (ff) | met |
| iso_well_cap, body to ring capacitance at 1 GHz | at least 40 fF | 77.2 fF (ff) | met |
| pair_cc_sigma, sigma of prim_pair_cc's vgs difference over 20 mismatch samples | 2.0 to 6.0 mV | 4.44 mV (tt) | met |
| mirror_p_sigma, sigma of prim_mirror_p's ratio error over 20 mismatch samples | 0.52 to 1.56 % | 1.26 % (tt) | met |
| pair_cc_offset (stretch), the replica's share of M1's current budget | at most 0.21 mV | 4.44 mV (tt) | missed, listed miss |
| mirror_p_ratio (stretch), the ibias mirror's share of M1's current budget | at most 0.33 % | 1.26 % (tt) | missed, listed miss |
| rhigh_10k_target, resistance of prim_rhigh_10k | 9800 to 10200 Ohm at tt | 10003 Ohm (tt) | met |
| rppd_1k_target, resistance of prim_rppd_1k | 980 to 1020 Ohm at tt | 999.72 Ohm (tt) | met |
| cmim_2p_target, capacitance of prim_cmim_2p at 1 GHz | 1.96 to 2.04 pF at tt | 2.0187 pF (tt) | met |
| rhigh_10k_spread, the kit's spread at every corner | 7983 to 10970 Ohm | 8064.4 Ohm (ff) to 10854 Ohm (ss) | met |
| rppd_1k_spread, the kit's spread at every corner | 891.4 to 1118 Ohm | 900.42 Ohm (ff) to 1106.2 Ohm (ss) | met |
| cmim_2p_spread, the kit's spread at every corner | 1.783 to 2.222 pF | 1.8195 pF (ff) to 2.2182 pF (ss) | met |

The nine planted faults of the same run (metal_spacing_cut, well_junction_dropped, isolation_ring_open, tie_ring_gap, dummy_finger_deleted, contact_narrowed, pair_finger_moved, lef_metal_uncovered, strip_shortened) were each caught by the check that their [[fault]] entry names. The own layout checks of `make checks` (doc/checks.md) pass on every cell.

### The block's rows at schematic level

The block has no layout yet, so its rows are not signed off. The sizing study's chosen design (doc/sizing.md, result and supply tables) gives these worst figures at the 28 locked crossings (every corner of signoff/lna_cgcs.limits.toml with its own resistor and MIM sections, at 0 and 85 C and 0.585 and 0.715 V) and the typical corner at 27 C and 0.65 V, each with 0, 0.25 and 0.5 nH in series with C1's return. They are taken with the per-finger netlist and the transistor bias, with 10 uA into ibias (`make sizing` of 2026-12-25, runs build/sizing/runs/lna/circuit/chosen and current). The figures hold with vdd an ideal source at the block's pin. The block holds no decoupling of its own, and with 0.5 nH in series with vdd and no decoupling at the pin the mu and S11 rows fail.

| row | limit | worst figure | where | state |
|---|---|---|---|---|
| s21, least S21 in band | at least 7 dB | -6.87 dB | ff_slowpassives, 85 C, 0.585 V, 0.5 nH | out of reach, open |
| s11, greatest S11 in band | at most -8 dB | -9.43 dB | ss, 85 C, 0.585 V, 0 nH | met |
| nf, greatest NF in band | at most 6 dB | 12.07 dB | ff_slowpassives, 85 C, 0.585 V, 0.5 nH | out of reach, open |
| idd, supply current at 0.65 V | at most 2.5 mA | 1.283 mA | ff_slowpassives, 85 C | met |
| mu, least Rollett mu from 0.1 to 20 GHz | above 1 | 1.031 | ff, 0 C, 0.585 V | met |
| ibody, largest forward body current | at most 2 uA | 0.0216 uA (M2) | ss, 85 C, 0.585 V | met |
| nf_lowest (stretch), least NF in band | at most 4 dB | 7.24 dB | tt, 85 C, 0.585 V, 0 nH | not met |

The network was retuned with S11 and mu at 0 and 0.5 nH at four locked crossings in the search's cost (Rc1 17.5 ohm, C1 1.15 pF), and M1's current replica was sized against mismatch by a forced threshold offset: at 1/5 of M1 (20 fingers, 0.2 mA) the rails row breaks at +7.6% of M1 error at ss_fastpassives, 0 C, 0.585 V, where the samples' mean shift plus 3 sigma is +7.7%, so the 3-sigma margin is missed by 0.1% and stays a listed miss. `make sizing-mismatch` of 2026-12-25 ran 60 samples at three crossings: at ss_fastpassives, 0 C, 0.585 V with 0.5 nH, 4 of them hold g1 or g2 within 0.05 V of a rail with M1 only -0.7 to +3.5% off, because the body generator's spread (b1 41.6 mV, g1 6.8 mV at 1 sigma) moves g1 by a path that the replica's forced offset does not take; each is a listed miss named by its case in tests/cases/mismatch. Slow vdd ramps find a second bias state at ss, 0 C, below the 0.585 V supply, which the start-up path tried by the study narrows but does not remove, and the midpoint servo and the replica each miss the study's own flag at one or two cold or hot slow crossings; each is a listed miss. S21 and NF are out of reach in this topology at this supply: doc/sizing.md records six attempts and the gain ceiling that the devices set at ss, 85 C, 0.585 V. Neither limit changes, and both rows stay open.

### Pending rows

signoff/pending holds every row, cell and fault not yet met or built, each with its reason, and CI prints it. By key:

| key | state |
|---|---|
| `miss:case:drain_cap_schematic_extracted` | listed miss: schematic and extracted drain capacitance 9.9% apart against 3% |
| `miss:case:servo_mid_error_ss_85_585` | listed miss: mid 12.0 mV from its target against the study's 10 mV flag |
| `miss:case:servo_mid_error_ss_fastpassives_85_585` | listed miss: mid 11.5 mV from its target against the study's 10 mV flag |
| `miss:case:replica_current_error_ss_fastpassives_0_585` | listed miss: M1 5.1% below its target against the study's 5% flag |
| `miss:case:replica_margin` | listed miss: the replica's 3-sigma margin is missed by 0.1% of M1's current at 1/5 |
| `miss:case:bias_second_state` | listed miss: a second bias state at ss, 0 C below the 0.585 V supply |
| `miss:case:bias_start_path` | listed miss: the merged-finger bench stays low with the start-up path |
| `miss:case:startup_search_bench` | listed miss: a start-up re-solve on the merged-finger bench runs past the 300 s limit |
| `miss:case:ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_1` | listed miss: mismatch sample (drawn with seed 3) with g1 within 0.05 V of a rail at ss_fastpassives, 0 C, 0.585 V, 0.5 nH |
| `miss:case:ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_2` | listed miss: mismatch sample (drawn with seed 8) with g1 within 0.05 V of a rail at ss_fastpassives, 0 C, 0.585 V, 0.5 nH |
| `miss:case:ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_3` | listed miss: mismatch sample (drawn with seed 30) with g1 within 0.05 V of a rail at ss_fastpassives, 0 C, 0.585 V, 0.5 nH |
| `miss:case:ss_fastpassives_0_585_s11_mu_rails_ibody_idd_unresolved_4` | listed miss: mismatch sample (drawn with seed 52) with g2 within 0.05 V of a rail at ss_fastpassives, 0 C, 0.585 V, 0.5 nH |
| `miss:case:pair_cc_offset` | listed miss: pair sigma 4.44 mV against the replica's 0.21 mV share |
| `miss:case:mirror_p_ratio` | listed miss: mirror sigma 1.26% against its 0.33% share |
| `miss:case:match_sigma_estimate` | listed miss: two 20-sample sigmas outside 20% of the Pelgrom estimate |
| `miss:case:mirror_p_headroom` | listed miss: the mirror's reference needs 0.617 V at ss, 85 C, above 0.585 V |
| `miss:case:cmim_bottom_plate_extracted` | tool: the extraction counts the MIM bottom plate twice, 44.11 against 24.68 fF |
| `miss:case:cmim_plate_extracted_ff` | tool: the extraction adds 17.75 fF to the MIM plates, 1.02% at ff against 1% |
| `miss:case:lef_metal_uncovered` | tool: sign-off's lef check passed 0.147 um2 of Metal3 outside prim_mirror_p's LEF (draw 47); the own LEF cover check stands in |
| `unbuilt:cell:lna_cgcs` | not built; the study's sizes are in cells/lna_cgcs/sizes.toml |
| `unbuilt:row:s21` | out of reach at 0.585 V; best -3.84 dB of six attempts, chosen design -4.74 dB at 0 nH (schematic) |
| `unbuilt:row:s11` | met at schematic level; not measured on the block |
| `unbuilt:row:nf` | out of reach with S21; best 9.70 dB of six attempts, chosen design 10.21 dB at 0 nH (schematic) |
| `unbuilt:row:idd` | met at schematic level; not measured on the block |
| `unbuilt:row:mu` | met at schematic level; not measured on the block |
| `unbuilt:row:ibody` | met at schematic level; not measured on the block |
| `unbuilt:row:s21_mc` | not measured on the block |
| `unbuilt:row:idd_mc` | not measured on the block |
| `unbuilt:row:nf_lowest` | stretch, not met at schematic level; not measured on the block |
| `unbuilt:row:s22` | stretch, missed at schematic level; not measured on the block |
| `unbuilt:row:s12` | stretch, missed at schematic level; not measured on the block |
| `unbuilt:row:iip3` | not measured on the block |
| `unbuilt:row:area` | not measured on the block |
| `unbuilt:model:inductor` | model built; the largest allowed capacitance of each inductance is not set |
| `unbuilt:bench:sp` | not built |
| `unbuilt:bench:yparam` | not built |
| `unbuilt:bench:noise` | not built |
| `unbuilt:bench:noise_check` | not built |
| `unbuilt:bench:op` | not built |
| `unbuilt:bench:iip3` | not built |
| `unbuilt:bench:servo` | not built |
| `unbuilt:bench:mc60` | not run |
| `unbuilt:bench:crossings` | not run |
| `unbuilt:fault:cs_quarter_width` | not built, waits for the block |
| `unbuilt:fault:body_short` | not built, waits for the block |
| `unbuilt:fault:m1_finger_dropped` | not built, waits for the block |
| `unbuilt:handover:symbol` | not built |
| `unbuilt:handover:veriloga_twoport` | not built |
| `unbuilt:handover:datasheet` | not built |
| `unbuilt:release2:tia` | next release |
| `unbuilt:release2:lna_cscs` | next release |
| `unbuilt:release2:spirals` | next release |

## Commands

| command | what it does |
|---|---|
| `make` | builds `weave` (`cargo build --release --locked`), every cell into build/<cell>/ (spice, gds, lef) and the Python environment in .venv (klayout, pytest, NumPy, SciPy, matplotlib from requirements.txt) |
| `make test` | `cargo fmt --check` and the Rust tests, the study's tests, the own checks' tests, the junction, match and passives benches' tests, this file's status test and the test that holds its block rows to the study's result table, the Makefile's toolchain test, `make checks`, `make sizing-check` and `make signoff` |
| `make checks` | the eight own layout checks on every cell, with their findings in build/checks/ |
| `make signoff` | `signoff run signoff/primitives.toml`, which must end in SIGNOFF PASS |
| `make sizing-check` | re-simulates the design of cells/lna_cgcs/sizes.toml at the 29 crossings of the study's result table, each at 0, 0.25 and 0.5 nH of gate-loop inductance, and at the 14 crossings of its supply table, and fails unless the result, supply, bias and stability tables of doc/sizing.md come out exactly as committed |
| `make sizing` | the whole sizing study with its searches, the replica sizing and the start-up ramps (75 minutes on 8 cores on 2026-12-25), which rewrites doc/sizing.md but its mismatch section, its plots in doc/sizing/, cells/lna_cgcs/sizes.toml and sizing/lna_cgcs_study.spice |
| `make sizing-mismatch` | 60 fixed-seed mismatch samples of the committed design at three crossings, kept out of `make test`; it writes the last section of doc/sizing.md, each sample's drawn values under build/sizing/runs/mismatch and every breaking sample as a case with explicit values in tests/cases/mismatch |

`bash .ci/run` is what CI runs: it installs the Debian packages it needs, builds the Python environment and weave, runs `make test`, prints the time of each step and prints signoff/pending. The specification's limit is that CI ends within 60 minutes on whatever machine runs it, and a later machine may have only two cores. The step times below are from two runs on clean clones with an empty HOME on 2026-12-25: one of commit e5e299a on all 8 cores, and one of commit d6f2e5b pinned to two cores with `taskset -c 0,1 bash .ci/run`, while a newcomer's `make test` ran on the other six cores. Commit d6f2e5b adds to e5e299a the hierarchy of weave with its tests and a check of the mismatch cases' g1 and b1. The whole run is the sum of the steps. The two-core run took 25.6 minutes, which leaves 34 minutes of margin against the 60. `make test-sizing` runs its tests one after another, so it gains nothing from more cores, and in the 8-core run it shared the machine with a build and test runs of other work.

| step | 8 cores, e5e299a (s) | 2 cores, d6f2e5b (s) |
|---|---|---|
| apt packages | 0 | 0 |
| python environment | 23 | 24 |
| rust build | 17 | 51 |
| make test-rust | 2 | 5 |
| make test-sizing | 663 | 625 |
| make test-checks | 47 | 52 |
| make test-benches | 15 | 17 |
| make test-docs | 0 | 0 |
| make test-make | 0 | 2 |
| make checks | 53 | 116 |
| make sizing-check | 264 | 578 |
| make signoff | 79 | 66 |
| whole run | 1163 | 1536 |

## Folders

| path | contents |
|---|---|
| crates/weave | technology table, geometry, the primitives (one file per kind in src/prim/), cell assembly, placement reader, netlister, GDS and LEF writers, the `weave` command |
| cells/ | one folder per cell with its placement file; cells/lna_cgcs holds the study's sizes |
| sizing/ | the sizing study (Python, driving ngspice), its check and its tests in sizing/tests/ |
| benches/ | ngspice decks (fbb, match, passives), the junction bench and the passives' hand calculation |
| models/ | the lumped inductor model that every inductor port takes |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| checks/ | the own layout checks (KLayout Python) and their tests |
| tests/cases/, tests/faults/ | own test inputs and fault scripts |
| doc/ | primitives, own checks, the sizing report and the design review table |
