# Primitives

## mos_array

A `mos_array` is a row of sg13_lv_nmos or sg13_lv_pmos fingers with shared diffusion. The gates run vertically and are strapped by a poly bar above the diffusion, contacted over every finger and covered by the Metal1 gate bar (pin `g`). Every diffusion column carries one row of contacts and a Metal1 strip. The source strips run down to a Metal1 source bus below the row (pin `s`), and the drain strips carry Via1 cuts along their length to a Metal2 drain bus over the row (pin `d`). The outer columns are always sources, so the finger count must be even when dummies are drawn.

Dummy fingers sit at both ends of the row. Their gates are contacted on a poly pad under the source bus and their outer diffusion is contacted too, so gate, drain and source of every dummy are on the source net. The netlist lists each dummy as a device with its three terminals shorted, which sign-off LVS drops. It has one line per finger and per dummy, each with the as, ad, ps and pd of its share of the drawn diffusion (Netlist form and junctions, below).

The body ties form a closed ring of diffusion, contacts and Metal1 around the row (pin `b`), so the ties lie along both sides of the array and no part of the diffusion is farther than the array height from a tie. For an NMOS the ring is a P+ substrate tie (LU.b holds for any finger count). For a PMOS it is an N+ tie inside an NWell that encloses it by 0.31 um, and the array's pSD extends 0.18 um beyond the diffusion and 0.3 um beyond each gate.

| parameter | key | range |
|---|---|---|
| device | `device` | sg13_lv_nmos, sg13_lv_pmos |
| finger width | `finger_width` | 0.35 to 10 um (the kit allows 0.15 um, but a contact and a Via1 need 0.35 um) |
| length | `length` | 0.13 to 10 um |
| fingers | `fingers` | 1 to 100, even where dummies are drawn |
| dummies | `dummies` | 0 to 4 at each end, 1 by default |

The pitch of the fingers is the gate length plus 0.38 um, which holds a 0.16 um contact 0.11 um from each gate (Cnt.f). Every value comes from the rules typed into crates/weave/src/tech.rs.

## isolated_nmos

An `isolated_nmos` is the NMOS `mos_array` in an isolated p-well. Around the P+ body ring (pin `b`) lie, from the inside out:

| layer | placement | rule |
|---|---|---|
| NWell ring, inner edge | 0.39 um beyond the body ring's diffusion | nmosi.c |
| nBuLay | 1.24 um beyond the body ring's diffusion, so it overlaps the NWell ring by 0.85 um | nmosi.b, nmosi.d |
| NWell ring, outer edge | 0.4 um beyond nBuLay, as the kit's isolbox draws it | |
| N+ tie ring (pin `ring`) | centred in the 1.25 um NWell ring, 0.475 um enclosure | NW.e |
| P+ substrate tie ring (pin `sub`) | 0.24 um beyond the NWell ring | NW.f, NBL.f |

The netlist is that of the NMOS array, with every body terminal on `b`. The ring and sub pins carry no device in the netlist.

### The isolbox marker

The generator draws no isolbox recognition marker, so neither the netlist nor an extraction carries an isolbox device. This was decided from what both extractors report for prim_isonmos. Sign-off's Magic extraction puts every body on the isolated p-well, separate from the substrate, and its LVS matches all six ports (run `signoff run signoff/primitives.toml`, 2026-12-23). The kit's KLayout deck, run by run_lvs.py in deep mode on the same GDS, also extracts the body as its own net `b`. It reports a mismatch only because it drops the ports `ring` and `sub`, which connect to no device. The own kit LVS agreement check (doc/checks.md) now holds the deck's extraction of every cell to the own netlist. It compares devices, not ports, and finds the body of prim_isonmos on its own net `b`. With the marker, the schematic would have to carry the kit's isolbox device, which Magic cannot extract, so sign-off would compare with the kit deck and need an own extracted netlist.

The p-well to nBuLay and nBuLay to substrate junctions are still simulated, because Magic extracts no well junction. In the extracted netlist of prim_isonmos the only capacitance from `b` to `ring` is 1.7 fF of wiring. Every bench of an isolated body places the kit's isolbox model on the cell's `b`, `ring` and `sub` ports, with the outer size of the NWell ring as its w and l (15.84 by 7.4 um for prim_isonmos). The model takes the p-well as that box less a 1.05 um ring, which is 72.8 um2 against the 65.4 um2 drawn inside the 1.25 um ring, so the junction capacitance it adds is about 11% high.

The fbb bench measures the capacitance from `b` to `ring` at 1 GHz with the body at 0.45 V and the ring at vdd, and the own row iso_well_cap of signoff/primitives.toml requires at least 40 fF, so a bench without the junction fails (the planted fault well_junction_dropped shows it). Calculated from the model parameters at 0.2 V reverse bias, its area and sidewall terms give

C = 0.967 fF/um2 x 72.82 um2 / (1 + 0.2 / 0.731)^0.344 + 0.436 fF/um x 35.08 um / (1 + 0.2 / 0.731)^0.323 = 64.8 + 14.1 = 79.0 fF.

With the 1.7 fF of wiring that is 80.6 fF, and the bench gives 80.60 fF at tt on the extracted netlist.

## pair and mirror

A `pair` holds two devices A and B of one kind, equal in finger width, length and unit count. A unit is two fingers about a drain of their own, so no drain column is shared by the two devices, while the source columns between units are shared and carry the common source (pin `s`). A pair with separate sources, which would need a break in the diffusion between units of A and B, is not drawn yet. The placement file gives the units as letters in `pattern`, one string per row, and names the arrangement:

| arrangement | pattern | rows | symmetry of the drawn pair |
|---|---|---|---|
| interdigitated | A and B units alternate (ABABABAB) | one | a half-turn about the row's centre maps A onto B |
| common_centroid | the second row is the first read backwards (ABAB over BABA) | two | a half-turn about the array's centre maps each device onto itself |

Each row is drawn with device A's gate strap and drain bus above it and device B's below. The strap is poly with a contact over every finger of its device, under a Metal1 gate bar that runs over every finger of the row (pins `ga`, `gb`). The drain strips of each device rise on Metal2 across the gate bar to a Metal2 bus beyond it (pins `da`, `db`). Every source strip carries a Metal2 pad and Via2 cuts to a Metal3 bus over the row. The lower side is drawn as the upper side of the row read backwards and then turned by half a turn, so the wiring of A and of B have the same lengths, cuts and neighbours. A second row is the first turned about the middle of its lower bus, so both rows' inner buses fall on one another. The inner gate bars are joined by a Metal1 link at the centre, the outer gate bars and drain buses by Metal1 and Metal2 bars at the left and right, and the two source buses by Metal3 straps at both ends.

The wiring of an interleaved pair cannot be symmetric under the reflection about the row's vertical axis. Any wire that joins A's fingers across that axis would meet its own reflection, which would belong to B. The half-turn fixes only one point, and it maps each finger exactly as the reflection does, because every finger is symmetric about the row's long axis. The pattern rules therefore allow only alternating rows for an interdigitated pair and a row with its half-turn for a common-centroid pattern. ABBA over BAAB, which has its centroids together, is refused, because its half-turn maps A onto B. ABAB over BABA also cancels a quadratic gradient along the rows, which ABBA over ABBA does not.

A `mirror` is drawn in the same rows, with A as the diode-connected reference and B as the output, both with their gates on `g`. All gates are strapped on the outer side of each row, and the reference drains rise onto a Metal2 bar over the gate bar with Via1 cuts along it, which is the diode connection. The output drains meet on the inner Metal2 bus (pin `d`). The reference needs a unit in each row to lie at the common centre, so a 1:N mirror has 2 reference units and 2N output units.

Dummies at both ends of each row are tied to the source. The left dummy of each side is contacted on a poly pad above the row, on a Metal1 plate that joins the two end source columns, and the right one is contacted below. The pad lies 0.14 um from the diffusion (Cnt.e) and the gate bar lies 0.22 um above the plate (M1.e, because the plate runs more than 1 um along the bar for 1 um gates). A dummy gate keeps its full length up to the top of its pad, since a pad narrower than a long gate would leave an end cap shorter than 0.18 um (Gat.c). The body ring is that of mos_array, drawn around all rows.

The finger width and length must lie on a 10 nm grid, so that every row of cuts is centred exactly and the half-turn maps each cut onto another. The netlist has one line per finger and dummy, named by device and number (Xm1_a1, Xm1_b1, Xm1_r1dl), with the junction shares of mos_array.

| parameter | key | range |
|---|---|---|
| device | `device` | sg13_lv_nmos, sg13_lv_pmos |
| finger width | `finger_width` | 0.35 to 10 um, on a 10 nm grid |
| length | `length` | 0.13 to 10 um, on a 10 nm grid |
| arrangement | `arrangement` | interdigitated, common_centroid (a pair only; a mirror is common_centroid) |
| units | `pattern` | letters A and B, one string per row; at most 100 fingers per device |
| dummies | `dummies` | 1 to 4 at each end, 1 by default |

## Rings

One ring function (crates/weave/src/prim/ring.rs) draws every ring: the body rings of mos_array and isolated_nmos, the NWell ring and the substrate ring of isolated_nmos, and the two guard rings below. It draws three types:

| type | drawn | pin |
|---|---|---|
| P+ tie | Activ 0.3 um wide (a contact with Cnt.c on both sides), contacts all round, Metal1 over it, and pSD 0.03 um beyond the Activ on both sides (pSD.c1) | the Metal1 of its bottom side |
| N+ tie | the same without pSD, inside an NWell that the primitive draws | the same |
| isolation | an NWell ring with an N+ tie ring in it; over nBuLay as isolated_nmos draws it (table above), or without nBuLay NW.d (0.31 um) beyond the enclosed Activ, with the tie 0.24 um (NW.e) inside both edges, 0.78 um wide in all | the tie's Metal1 |

The guard rings are primitives that the placement file draws around other primitives, named in `around`, which must be placed above them in the file. A ring takes no origin, orientation or size. It is drawn in the cell's frame, and its outline may hold the outlines of what it encloses, but no other.

- `substrate_ring` is a closed P+ tie ring with contacts and Metal1 all round, its pin `tie` on the ground net. Its hole clears the enclosed shapes by the kit's spacings: Activ by 0.21 um (Act.b, which also keeps pSD.d from its own pSD), NWell by 0.24 um (NW.f), nBuLay by 0.5 um (NBL.f), GatPoly by 0.07 um (Gat.d) and Metal1 by 0.22 um (M1.e). Its pin must be on the net of the substrate under it, because a second net that taps the substrate would be shorted to the first through it.
- `isolation_ring` is a closed NWell ring with its N+ tie, its pin `tie` on the supply net, around the outer edge of the enclosed Activ, over nBuLay with `nbulay = true`.

## Cells

| cell | primitive | device | fingers | outline |
|---|---|---|---|---|
| prim_nmos | mos_array | sg13_lv_nmos, 8 x 2 um, l 0.13 um, 1 dummy a side | 8 | 6.82 x 4.5 um |
| prim_pmos | mos_array | sg13_lv_pmos, 8 x 2 um, l 0.13 um, 1 dummy a side | 8 | 8.86 x 6.54 um |
| prim_isonmos | isolated_nmos | sg13_lv_nmos, 20 x 2 um, l 0.13 um, 1 dummy a side | 20 | 17.3 x 8.86 um |
| prim_nmos_rf140 | mos_array | sg13_lv_nmos, 70 x 2 um, l 0.13 um, 1 dummy a side | 70 | 38.44 x 4.5 um |
| prim_guarded | mos_array in a substrate_ring in an isolation_ring without nBuLay | sg13_lv_nmos, 8 x 2 um, l 0.13 um, 1 dummy a side | 8 | 11.46 x 9.14 um |
| prim_pair_id | pair, interdigitated ABABABAB | sg13_lv_nmos, 2 um, l 0.13 um, 1 dummy a side | 8 + 8 | 10.88 x 6.3 um |
| prim_pair_cc | pair, common_centroid ABAB over BABA | sg13_lv_nmos, 2 um, l 0.13 um, 1 dummy a side | 8 + 8 | 8.79 x 10.78 um |
| prim_mirror_p | mirror 1:4, BBABB over BBABB | sg13_lv_pmos, 1 um, l 1 um, 1 dummy a side | 4 + 16 | 21.27 x 9.6 um |

The ports of the mos_array cells are `d g s b`, those of the pairs `da db ga gb s b`, those of prim_mirror_p `g d s b`, those of prim_isonmos are `d g s b ring sub`, and those of prim_guarded are `d g s vss vdd`: the array's body and the substrate ring on `vss`, joined by a 0.3 um Metal1 strap (a wire of its placement file), and the NWell guard ring on `vdd`. Without the strap the two rings meet only through the substrate, and sign-off's LEF check failed the `vss` pin on the substrate ring's metal. The rings of prim_guarded reach below and left of the array's origin. weave moves every cell so that its outline starts at the origin, which keeps the GDS and the LEF (ORIGIN 0 0) in line; the four older cells already started there and are unchanged. The cell list is the folders of cells/ that hold a placement file. The Makefile and the Rust tests read it there, and signoff/primitives.toml, which cannot glob, lists the same cells; the Rust test `cells_are_listed_once` holds the two lists equal.

## Forward body bias of prim_isonmos

The fbb bench (benches/fbb.sp) holds the source at 0 V, the drain and gate at vdd, the ring at vdd and the substrate at 0 V. It prints the body-pin current at 0.45 V forward body bias, the well capacitance from body to ring at the same bias, and the drop of the constant-current threshold (0.1 uA x W/L at 0.1 V drain-source) from 0 V to 0.3 V forward body bias. The figures below are from the extracted netlist, run `signoff run signoff/primitives.toml` of 2026-12-23.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| ibody_ua, 0 C (0.585 / 0.715 V) | at most 2 | 1.10e-5 / 1.01e-5 | 1.07e-5 / 0.98e-5 | 1.14e-5 / 1.05e-5 |
| ibody_ua, 85 C (0.585 / 0.715 V) | at most 2 | 0.0336 / 0.0336 | 0.0335 / 0.0335 | 0.0336 / 0.0336 |
| vth_shift_mv | at least 30 | 44.2 | 45.2 | 43.9 |
| cwell_ff | at least 40 (own row) | 80.6 | 86.5 | 77.2 |

The body current on the extracted netlist is about 2.5 times the 13.3 nA that the schematic gave at 85 C in a run of the same deck with `signoff sim --schematic`. Both are far below the limit. The likely cause is the source junction that the extraction carries, 2.15 times the drawn area and 2.25 times its perimeter (next section). The forward-biased body-source junction carries the body current, so the current grows with that junction. The fbb bench was not rerun with the source junction set to the drawn values, so this cause is inferred, not measured.

## Netlist form and junctions

weave writes one instance per finger and per dummy, the form of the extracted netlist that sign-off simulates. Each instance carries w, l, ng=1 and the as, ad, ps and pd of its share of the drawn diffusion. A column between two gates (0.38 um wide) is split between them, and each gets half its area and a perimeter of the finger width plus 0.38 um. A column at the end of a row (0.34 um) belongs to its one gate, with area w x 0.34 um and perimeter 2 (w + 0.34 um). These are the values that the kit's KLayout deck extracts finger by finger (AS 0.38p and PS 2.38u for an inner share of a 2 um finger, 0.68p and 4.68u at an end). The Rust test `shares_add_up_to_the_drawn_columns` holds the shares to the drawn columns. The test `isolated_body_netlist` holds the whole netlist of prim_isonmos to the one that the study's own netlister (sizing/mos.py) writes, through tests/cases/make_expected_netlist.py. Every run of the project's ngspice decks refuses a MOS line, in the deck or in a file it includes, that lacks any of the four values. The kit's model computes unshared end strips for all four whenever as is zero, so a zero that is meant must be written as 1e-20.

Drain capacitance of prim_nmos at 1 GHz (tt, 0.5 V gate, 0.65 V drain, source and body at 0 V; benches/tests/test_junction.py, 2026-12-24):

| netlist | C(d) |
|---|---|
| one line per finger with the drawn shares (weave) | 12.57 fF |
| one instance of ng = 8, junction values at zero (the old form; the model computes the same 3.04 um2 of drain area) | 9.75 fF |
| one line per finger with every junction value at zero (unshared end strips) | 14.89 fF |
| the per-finger netlist with pre_layout=0 | 10.60 fF |
| the extracted netlist without its wiring capacitors (pre_layout=0) | 10.60 fF |
| the extracted netlist (`signoff extract signoff/primitives.toml prim_nmos`) | 13.81 fF |

The drain junctions are the same on both sides: 3.04 um2 and 19.04 um. With pre_layout=0 and without wiring, the two netlists agree to 0.5% (a test). The schematic is still 9.9% below the extracted netlist, against the 3% that the review asked for. The extraction adds 3.2 fF of wiring (2.4 fF of it between drain and source), and its pre_layout=0 drops the 2.0 fF of layout estimate that the model adds to a schematic. The case stays in as an expected failure and is listed as `miss:case:drain_cap_schematic_extracted`.

Source of prim_isonmos at 1 GHz (the same bias, ring at 0.65 V, substrate at 0 V; `python -m benches.junction`, 2026-12-24):

| netlist | C(s) | junction on s |
|---|---|---|
| schematic (weave, pre_layout=1) | 42.79 fF | 9.72 um2, 61.72 um |
| schematic with pre_layout=0 | 35.37 fF | 9.72 um2, 61.72 um |
| extracted, devices only (pre_layout=0) | 48.54 fF | 20.9 um2, 138.8 um |
| extracted | 58.98 fF | 20.9 um2, 138.8 um |

Magic gives every finger its share of the source diffusion. It also puts 11.56 um2 and 79.5 um on one shorted dummy, and writes the other dummy with as=0 and ps=0, for which the kit's model adds 0.68 um2 and 4.68 um. The extracted source net so carries 20.9 um2 of junction against the 9.72 um2 drawn, and 138.8 um of perimeter against 61.72 um. This adds 13.2 fF on the source net at 1 GHz (48.54 against 35.37 fF with pre_layout=0 on both), beside 10.4 fF of wiring. The sum is 16.2 fF over the schematic's 42.79 fF. M1's source will be the block's input node, so the block's S11 and NF after extraction will carry this excess. The layout is not changed for it. When the block exists and this moves a figure of its specification, it becomes a 'tool:' row.

## Matching

The match bench (benches/match.sp) measures the mismatch of prim_pair_cc and prim_mirror_p at the bias that each stands for in the block. The pair stands for M1 and its replica. Each of its devices carries 80 uA, which is M1's current density (200 um at about 1.0 mA, 5 uA/um), and both drains are held at 0.3 V, near M1's drain-source voltage at tt. Each gate is driven from its own drain voltage by a loop whose output is bent smoothly into the rails, as in the sizing study, because an unbounded ideal loop settled at a gate of -3000 V in a probe. The mirror takes 10 uA out of its reference, and its output drain is held at the reference's gate by a voltage follower. Source and body of the mirror are on vdd, because it will feed ibias from the block's supply.

| figure | meaning |
|---|---|
| dvgs_mv | vgs of A less vgs of B at equal currents (mV) |
| ratio_err_pct | output current over four times the 10 uA reference, less one (%) |

Before it prints, the bench holds every gate to the block's gate budget (0.05 V to vdd - 0.05 V) and every drain to the rails. A node outside them ends the run with an error and no figure.

At tt, 27 C and 0.65 V the reference needs 0.579 V from source to gate, so its gate sits at 0.071 V, 21 mV inside the budget. The mirror does not fit at 0.585 V. At tt the gate would sit at 6 mV, and at ss, 85 C the reference needs 0.617 V, more than the supply. The pair's gates need 0.530 V there with the body at 0 V, 5 mV inside the budget. Of the three corners of signoff/primitives.toml the bench therefore passes its own check at tt and ff and stops at ss. The mismatch rows are judged at tt only. A mirror that feeds ibias at 0.585 V needs a lower current density than 2.5 uA per finger of 1 um x 1 um, and prim_mirror_p has not been resized for it. This is the listed miss miss:case:mirror_p_headroom, and benches/tests/test_match.py runs the bench at ss, 85 C, 0.585 V as a strict expected failure while the row stands.

### Mismatch model of the kit

The kit switches mismatch on through the mismatch sections of its MOS corner library (for example `.lib cornerMOSlv.lib mos_tt_mismatch`). Every instance of sg13_lv_nmos or sg13_lv_pmos then draws its own threshold shift and current factor, each with a sigma that scales with the inverse square root of the instance's gate area, and its own width and length offsets, which do not scale with area. weave writes every finger as an instance, so a device of n fingers averages n draws.

| term | sg13_lv_nmos | sg13_lv_pmos | sigma of one instance |
|---|---|---|---|
| threshold, A_VT | 3.9 mV um | 2.2 mV um | A_VT / sqrt(W L) |
| current factor, A_beta | 0.5 % um | 0.33 % um | A_beta / sqrt(W L) |
| width | 4 nm | 4 nm | absolute |
| length | 2 nm | 2 nm | absolute |

The SG13G2 Process Specification (Rev. 1.2) defines how a MOS matching coefficient is measured (Attachment A, condition A.am), but its NMOS and PMOS tables (sections 2.1 and 2.2) give no value, so the model's coefficients are the only source.

### Estimate

For a device of n fingers of W x L, the threshold term is A_VT / sqrt(n W L) and the current-factor term A_beta / sqrt(n W L). The width and length terms are taken through the bench itself. Every finger of one device is moved by one sigma (4 nm in width or 2 nm in length) on the nominal models, and the change of the figure is divided by sqrt(n).

For the pair, the current-factor term is referred to the gate through gm/ID, which is 15.8 /V at the bench's bias, and the difference of two equal devices is sqrt(2) times the sigma of one. The threshold term alone is sqrt(2) x 3.9 mV um / sqrt(2.08 um2) = 3.82 mV. A 2 nm longer gate on every finger of A lowers its vgs by 2.35 mV, because the threshold of the 0.13 um device falls as the gate lengthens, so the length term is the second largest.

For the mirror, the threshold term is referred to the current through gm/ID of the reference, which is 8.09 /V at 2.5 uA per finger. The reference (4 fingers, 4 um2) and the output (16 fingers, 16 um2) each add their own variance, so the threshold term is 8.09 /V x 2.2 mV um x sqrt(1/4 + 1/16) /um = 0.995 %.

| term | dvgs_mv (mV) | ratio_err_pct (%) |
|---|---|---|
| threshold | 3.82 | 0.995 |
| current factor | 0.31 | 0.184 |
| width | 0.08 | 0.201 |
| length | 1.18 | 0.098 |
| estimate (root sum of squares) | 4.01 | 1.04 |

The estimate comes from the nominal tt models at 27 C and 0.65 V. benches/tests/test_match.py repeats its runs and holds both sums to this table.

### Bench against estimate

Each figure below is the sigma of one `signoff sim signoff/primitives.toml match --samples N` run (with `--schematic` for the schematic netlists) of 2026-12-24, at tt, 27 C and 0.65 V, with the kit's mos_tt_mismatch models and seeds 1 to N. The extracted 20-sample figures are also those of `make signoff` that day.

| figure | netlist | estimate | bench sigma | samples | against the estimate |
|---|---|---|---|---|---|
| dvgs_mv | schematic | 4.01 mV | 2.72 mV | 20 | -32% |
| dvgs_mv | extracted | 4.01 mV | 4.44 mV | 20 | +11% |
| dvgs_mv | schematic | 4.01 mV | 3.88 mV | 300 | -3.2% |
| dvgs_mv | extracted | 4.01 mV | 3.78 mV | 300 | -5.7% |
| ratio_err_pct | schematic | 1.04 % | 0.972 % | 20 | -6.5% |
| ratio_err_pct | extracted | 1.04 % | 1.26 % | 20 | +21% |
| ratio_err_pct | schematic | 1.04 % | 1.010 % | 300 | -2.9% |
| ratio_err_pct | extracted | 1.04 % | 1.041 % | 300 | +0.1% |

The bench's sigma must agree with the estimate within 20%. A sigma of 20 samples has a standard error of about 16% (1 / sqrt(2 x 19)), so that tolerance is little more than one standard error. Two of the four 20-sample figures miss it, the pair on the schematic (32% low) and the mirror on the extracted netlist (21% high), each within about two standard errors. Every 300-sample figure agrees within 6%, so the estimate holds and the two misses are draws of the fixed seeds. The two misses stand in signoff/pending as miss:case:match_sigma_estimate. The extracted netlist keeps one instance per finger, so it draws the same mismatch terms, but its devices are numbered otherwise and take other draws from the same seeds.

The rows judge the sigma about the mean, so they would not see an offset that the layout adds to either figure. Without mismatch, the extracted netlist gives dvgs_mv = 0 and ratio_err_pct = -0.0004% (`signoff sim signoff/primitives.toml match --samples 0 --corner tt`, 2026-12-24).

### Limits

Four own rows of signoff/primitives.toml judge the 20-sample sigmas on the extracted netlists at tt.

| row | figure | limit | sigma (make signoff, 2026-12-24) | state |
|---|---|---|---|---|
| pair_cc_sigma | dvgs_mv | 2.0 to 6.0 mV | 4.44 mV | met |
| mirror_p_sigma | ratio_err_pct | 0.52 to 1.56 % | 1.26 % | met |
| pair_cc_offset | dvgs_mv | at most 0.21 mV | 4.44 mV | missed, stretch |
| mirror_p_ratio | ratio_err_pct | at most 0.33 % | 1.26 % | missed, stretch |

The first two hold each sigma within 50% of the estimate, three standard errors of a 20-sample sigma, so a bench that lost its mismatch models or a layout that matches far worse than its gate area fails sign-off.

The last two carry the block's bias budget. M1's current must stay within 5% at every combination, and the sizing study's bias table already shows 3.6% of systematic error at ss, 0 C, 0.585 V. That leaves 1.4% for mismatch at 3 sigma. The mirror that feeds ibias and the replica of M1 take equal shares in quadrature, 0.33% each at 1 sigma, which is 0.21 mV at the replica's gm/ID of 15.8 /V. Source degeneration is left out, which errs on the safe side, and the offsets of the bias amplifiers are not yet in the split. Against these shares the pair's estimate is 19 times too large and the mirror's 3 times. The pair would need about 360 times its gate area, which no replica of a 0.13 um device can have. The replica of the sizing study is a single finger of M1, whose estimate against M1 is about 8 mV, or 13% of M1's current at 1 sigma. M1's current therefore cannot be held within 5% over mismatch with the present bias. The two rows are written as stretch rows, so that sign-off prints them without failing the primitives, and each stands in signoff/pending as a listed miss (miss:case:pair_cc_offset, miss:case:mirror_p_ratio) until the bias cell is resized.
