# basalt-weave

basalt-weave designs a forward-body-biased, current-reuse common-gate/common-source UWB LNA (`lna_cgcs`, 3.1 to 10.6 GHz at 0.65 V) on IHP SG13G2, and the Rust layout generator `weave` that draws its cells. One placement file per cell (`cells/<cell>/place.toml`) names the primitives, their sizes, nets and positions, and `weave` writes from it the cell's SPICE subcircuit, its GDS (gds21) and its LEF (lef21), so the netlist that is simulated and the layout that is verified come from one description. The block's topology follows LNA1 of *On the Use of Forward Body Biasing Technique for Low Power Ultra-Wideband Low Noise Amplifiers Design and Implementation* (section 3.1). So far the generator and its first primitives are built: `mos_array` (sg13_lv_nmos and sg13_lv_pmos finger arrays with dummies and a closed body tie ring), `isolated_nmos` (the NMOS array in an isolated p-well over nBuLay, with its own body and ring pins), and the guard rings `substrate_ring` and `isolation_ring`, drawn around the primitives that the placement file names. The netlist has one line per finger and dummy, each with the as, ad, ps and pd of its drawn diffusion. They are described in doc/primitives.md. The own layout checks in checks/ (doc/checks.md) hold every cell to the kit's KLayout LVS extraction and to the kit's PCells, and prove its rings closed, its latch-up ties (LU.b), its wide-line spacing, its dummies and its square cuts. The first part of the sizing study (doc/sizing.md) fits the body effect of sg13_lv_nmos, sizes the input device and sets the budgets of the stack at the worst crossings. It chooses a PMOS CS device with a corner-tracking body bias. Its second part sets the stages, the output network, the transistor-level bias (replica, midpoint servo, body-bias generators with their clamp) and the noise budget at schematic level, with every inductor port on the lumped model models/inductor.spice and every MIM with its bottom plate, and writes the study's schematic of the block to sizing/lna_cgcs_study.spice.

## Commands

| command | what it does |
|---|---|
| `make` | builds `weave` and every cell into build/<cell>/ (spice, gds, lef), and the Python environment that the study and the fault scripts use |
| `make test` | runs the Rust tests, the study's tests, the own checks' tests and the junction bench's tests, builds every cell, runs the own layout checks (`make checks`) and runs `signoff run signoff/primitives.toml` |
| `make checks` | runs the six own layout checks on every cell (about half a minute) and writes their findings to build/checks/ |
| `make sizing` | runs the sizing study (about 25 minutes on 8 cores), which rewrites doc/sizing.md, its plots in doc/sizing/, cells/lna_cgcs/sizes.toml and sizing/lna_cgcs_study.spice |

On a fresh machine these commands do all the set-up themselves: the Rust build (`cargo build --release --locked`) and the Python virtual environment in .venv (klayout, pytest, NumPy, SciPy and matplotlib from requirements.txt). The study and its tests need ngspice and the kit under `$PDK_ROOT`. `bash .ci/run` is what CI runs: it installs the Debian packages it needs, runs `make test`, runs `make sizing` and fails if the committed report, plots, sizes or study schematic differ from what it writes, prints the time of each step and prints signoff/pending.

## Sign-off

The project needs the machine's sign-off command `signoff`, with the kit under `$PDK_ROOT` (ihp-sg13g2) and the tools it calls (KLayout, Magic, netgen, ngspice). `signoff run signoff/primitives.toml` runs the kit's DRC deck, Magic and netgen LVS, extraction, the LEF check, the fbb bench on the extracted netlists at the tt, ss and ff corners, and the planted faults, four of which must be caught by the own layout checks (isolation_ring_open and tie_ring_gap by the ring check, dummy_finger_deleted and contact_narrowed by the dummies-and-cuts check). Only a last line of `SIGNOFF PASS` is signed off, and `make test` fails on any other verdict. What is not met or not built yet is listed in signoff/pending, which CI prints.

## Layout

| path | contents |
|---|---|
| crates/weave | technology table, geometry, the primitives (one file per kind in src/prim/, with the one ring function in src/prim/ring.rs), cell assembly, placement reader, netlister, GDS and LEF writers, the `weave` command |
| cells/ | one folder per cell with its placement file |
| sizing/ | the sizing study (Python, driving ngspice) and its tests in sizing/tests/ |
| benches/ | ngspice decks |
| models/ | the lumped inductor model that every inductor port takes |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| checks/ | the own layout checks (KLayout Python) and their tests in checks/tests/ |
| tests/cases/, tests/faults/ | own test inputs (the layout checks' cases are written by the scripts in tests/cases/checks/) and fault scripts |
| doc/ | primitive documentation, the sizing report and the design review table |
