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

## rppd_strip and rhigh_strip

A strip primitive holds one or more straight poly resistor strips side by side, each drawn as the kit's rppd or rhigh PCell draws one strip with no bend (b = 0):

| layer | drawn |
|---|---|
| PolyRes, HeatRes | the body, w by l |
| GatPoly | a head of 0.43 um at each end: 0.2 um to the contact (Rppd.c, Rhi.d), the 0.16 um contact and 0.07 um of poly beyond it |
| Cont | one contact bar per head, 0.07 um in from the strip's sides (CntB.d) |
| Metal1 | a head over each bar, 0.05 um beyond its ends (M1.c1) and 0.07 um (rppd) or 0.05 um (rhigh) beyond its sides, as the PCell draws them |
| SalBlock | the body, 0.2 um beyond the poly on both sides (Sal.c) |
| EXTBlock, pSD | body and heads, 0.18 um beyond the poly (Rppd.b, Rppd.d); EXTBlock also covers the SalBlock |
| nSD | rhigh only, equal to its pSD (Rhi.b); the heads' implants reach 0.18 um into the body, as the rhigh PCell draws them |

The strips are 0.9 um apart, so that their SalBlocks (0.2 um over the poly) keep Sal.b (0.42 um) between them, which also keeps EXTB.b and pSD.b. With `connection = "series"` a Metal1 strap joins strips 1 and 2 at their upper heads, 2 and 3 at their lower heads, and so on. Pin `p` is the lower head of the first strip and `m` the free head of the last, which lies at the top for an odd strip count and at the bottom for an even one. With `connection = "parallel"` one Metal1 bar joins every lower head (pin `p`) and one every upper head (pin `m`). Dummy strips of the same size stand at both sides, and Metal1 ties both their heads to the tie ring.

A closed P+ tie ring (pin `sub`) surrounds the strips 0.35 um beyond their outermost layer, which is EXTB.c (0.31 um from EXTBlock to the ring's pSD) plus the ring's pSD over its Activ. The kit's resistor model has a third terminal, the bulk node that its PCell puts on the substrate (`sub!`), so every strip's third terminal is `sub`.

The netlist has one kit device per strip, `rppd` or `rhigh` with w, l and b = 0, named Xr1_s1, Xr1_s2 and so on, and the dummies Xr1_dl1 and Xr1_dr1 with all three terminals on `sub`, which sign-off LVS drops. The node between two series strips is the primitive's own net, named after it (r1_n1). Sign-off LVS merges series strips and does not compare resistor bodies, so the strip sizes are held to the kit's PCell by the own PCell peer check (doc/checks.md).

| parameter | key | range |
|---|---|---|
| body width | `width` | 0.5 um to 1 mm (rppd_minW, rhigh_minW) |
| body length | `length` | rppd 0.5 um, rhigh 0.96 um (rppd_minL, rhigh_minL) to 1 mm, on the 5 nm grid |
| strips | `strips` | 1 to 64, 1 by default |
| connection | `connection` | series or parallel, needed for more than one strip |
| dummies | `dummies` | 0 to 2 at each side, 0 by default |

## cmim_bank

A `cmim_bank` holds rows by columns of MIM units of one size, each drawn as the kit's rfcmim PCell draws its unit: the MIM, a Metal5 bottom plate 0.6 um beyond it (MIM.c), a TopMetal1 top plate 0.36 um inside it (MIM.d) with a Vmim array of 0.42 um cuts 0.42 um inside the TopMetal1 (TV1.d), a PWell block 3 um beyond the MIM, and a P+ tie ring 3.6 um beyond it. The kit's w is the unit's size across the rows and its l the size along them. The units stand 7.5 um apart, so that neighbours share one 0.3 um tie line and the rings of all units form one grid on the substrate pin (`sub`).

2 um straps join the plates. Along each row they join every unit to the next, and across the rows only the first column's units, which is enough to connect every unit and keeps the wiring over the substrate short. The TopMetal1 straps (pin `top`) run a quarter of a unit above the unit's centre line and the Metal5 straps (pin `bottom`) a quarter below it, so the two plates' straps never overlap. A TopMetal1 feed leaves the first unit to the left and a Metal5 feed leaves the last unit of the first row to the right, each 2 um wide, with its pin at the outer edge of the tie ring. The bank draws no dummy units, and a placement file that asks for them is refused.

Each unit needs its own PWell block and its own ring, because the kit's LVS deck reads one rfcmim device from each PWell block region, finds none where a region holds more than one MIM, and takes the device's substrate terminal from the region grown by 1 um, which must reach a P+ tie. It also measures wfeed as the width of the Metal5 where it crosses the PWell block's edge, and every such crossing of the bank is a 2 um strap or feed. A first bank with all units on one Metal5 sheet over one PWell block was clean in sign-off's DRC and LVS, but the kit's deck extracted none of its units.

| parameter | key | range |
|---|---|---|
| unit size across the rows | `width` | 7 um (rfcmim_minLW) upwards, on the 5 nm grid |
| unit size along the rows | `length` | the same, with w x l at most 5625 um2 (Mim_g of the kit's PCell tables) |
| rows, columns | `rows`, `columns` | at least 1 each, at most 256 units |

The netlist has one `cap_rfcmim` per unit with w, l and wfeed = 2 um, top plate first, and its substrate pin on `sub`. The bottom plate couples to the substrate, and a review probe lost 6.7 dB of S21 at 10.6 GHz once an interstage capacitor's bottom plate was modelled, so the netlist must carry it. Two forms were tried on the kit's own cmim and rfcmim PCells in sign-off (drc and lvs, 2026-12-24). Sign-off's Magic extraction reads a MIM over a PWell block as a cap_rfcmim with three terminals, and one without it as a two-terminal cap_cmim, and its LVS matched both. The cap_cmim form would need its bottom-plate network as separate capacitors and a resistor in the netlist, which are ideal elements that LVS refuses and that a signed-off block may not hold. The bank therefore uses cap_rfcmim, whose model holds the bottom plate's oxide capacitance Cox to a substrate node, with Csub and Rsub from there to the substrate pin.

Note that sign-off's extraction counts the bottom plate twice. Magic adds the wiring capacitance from the Metal5 plates to the substrate on top of the model's Cox, because it does not read the kit's no-extraction markers over the device (the x/28 layers that the rfcmim PCell draws for the kit's own extractor). It also adds capacitance from the top plate to the substrate, although the bottom plate lies under the whole top plate. The same happens on the kit's own PCells: a single 10 um cmim unit, whose TopMetal1 lies wholly over its Metal5, extracts with 1.45 fF from top to substrate. For prim_cmim_2p Magic adds 19.43 fF from `bottom` to `sub`, 11.63 fF from `top` to `sub` and 6.12 fF from `top` to `bottom` (Passive values, below).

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
| prim_rhigh_10k | rhigh_strip, 2 strips in series | 1 x 3.275 um each (5 kOhm), 1 dummy a side | | 8.78 x 6.175 um |
| prim_rppd_1k | rppd_strip, 2 strips in parallel | 1 x 7.51 um each (2 kOhm), 1 dummy a side | | 8.78 x 10.41 um |
| prim_cmim_2p | cmim_bank, 2 x 2 units | cap_rfcmim, 18.205 x 18.205 um each (0.5 pF) | | 52.09 x 52.09 um |

The ports of the mos_array cells are `d g s b`, those of the resistor cells `p m sub`, that of prim_cmim_2p `top bottom sub`, those of the pairs `da db ga gb s b`, those of prim_mirror_p `g d s b`, those of prim_isonmos are `d g s b ring sub`, and those of prim_guarded are `d g s vss vdd`: the array's body and the substrate ring on `vss`, joined by a 0.3 um Metal1 strap (a wire of its placement file), and the NWell guard ring on `vdd`. Without the strap the two rings meet only through the substrate, and sign-off's LEF check failed the `vss` pin on the substrate ring's metal. The rings of prim_guarded reach below and left of the array's origin. weave moves every cell so that its outline starts at the origin, which keeps the GDS and the LEF (ORIGIN 0 0) in line; the four older cells already started there and are unchanged. The cell list is the folders of cells/ that hold a placement file. The Makefile and the Rust tests read it there, and signoff/primitives.toml, which cannot glob, lists the same cells; the Rust test `cells_are_listed_once` holds the two lists equal.

## Placed cells

A placement file may place another cell as an entry of kind `cell`:

```toml
[[primitive]]
name = "l2"
kind = "cell"
cell = "leaf"
origin = [6.0, 0.0]
orientation = "MY"
nets = { d = "d2", g = "g", s = "s", b = "b" }
```

weave reads the placed cell's own placement file from the folder beside the placing cell's (`cells/leaf/place.toml` for a cell in `cells/`) and builds it first, depth first. The entry takes no device or size key. Its map names every port of the placed cell once and puts it on a port or net of the placing cell. The placed cell's outline is turned by the orientation and put with its lower left at the origin, as a primitive's is, and it must not overlap the outline of any other entry. weave refuses, naming the file, line and entry, and writes nothing for:

- a cell that places itself, directly or through others (the error names the chain, as `cycle_a places cycle_b places cycle_a`);
- a cell without a placement file, or whose file names another cell;
- a map that misses a port, names a port the cell does not have, or gives one twice (the TOML reader refuses the repeated key);
- a size or device key on the entry, and the `cell` key on a primitive;
- an overlap of outlines, and a wire that crosses metal of another net inside a placed cell.

The netlist places the cell by an X line, `Xl2 d2 g s b leaf`, with its ports in the placed cell's order. The subcircuit of every placed cell comes first in the file, the innermost first and each once, so that the file stands alone for LVS and simulation. The GDS holds one structure per cell, the placed ones first, and references each where it sits: the orientation becomes the GDS reflection about x and a counter-clockwise angle (MY is a reflection and 180 degrees). The LEF abstracts the flattened metal: a placed cell's metal on one of its ports is under the pin of the placing cell's net, and its other metal is obstruction. Wires of the placing cell land on any pin of a placed cell's port. The Makefile builds each placed cell before the cell that places it, from the `cell =` lines after the first `[[primitive]]` of the placement file; tests/makefile holds that reading to the files' TOML.

The hierarchy cases are in tests/cases/place/cells/ and their tests in crates/weave/tests/hierarchy.rs. A KLayout test (checks/tests/test_placed_gds.py) reads the GDS of a cell that places `leaf` at R0 and MY and finds every shape of the leaf where KLayout's own transformation puts it; it failed when MY was written as a reflection without the half turn. The same file runs the kit's LVS deck on that cell: the deck keeps the hierarchy (a subcircuit leaf placed twice), kit_lvs agrees it with weave's netlist, and it disagrees once the netlist puts both gates on one net that no metal joins. The own checks that read the layout flatten it through the placed cells, and kit_lvs descends into the placed subcircuits of the own netlist and of the extraction, with the inner nets and devices named after the instance (Xl1/n1). Each check notes for a cell that places others which of the two it does; the placed cells' own primitives are checked in their own cells. No cell of cells/ places another yet: lna_bias is the first that will.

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

The match bench (benches/match.sp) measures the mismatch of prim_pair_cc and prim_mirror_p at the bias that each stands for in the block. The pair stands for M1 and its replica. Each of its devices carries 80 uA, which is M1's current density (200 um at about 1.0 mA, 5 uA/um), and both drains are held at 0.3 V, near M1's drain-source voltage at tt. Each gate is driven from its own drain voltage by a loop whose output is bent smoothly into the rails, as in the sizing study, because an unbounded ideal loop settled at a gate of -3000 V in a probe. The mirror takes 10 uA out of its reference, and its output drain is held at the reference's gate by a voltage follower. Source and body of the mirror are on vdd, because it will feed ibias from the block's supply. The block's ibias is 10 uA, a quarter of this bench's output.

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

## Passive values

The passives bench (benches/passives.sp) measures the three passive cells as drawn. Each strip cell has `m` and `sub` at 0 V and 10 mV on `p`, and its resistance is 10 mV over the current. At that bias the depletion and velocity saturation terms of the kit's r3_cmc model move the resistance by less than 1e-6. The MIM bank is placed twice and both copies are driven at 1 GHz. One has 1 V AC on `top` with `bottom` and `sub` at 0 V, and the plate capacitance is Im(Y)/omega of the top source. The other has 1 V AC on `bottom` with `top` and `sub` at AC ground, and the bottom-plate capacitance is read from the current that returns through the `sub` source, which leaves out the plate capacitance to the grounded top. That current leaves the cell at `sub` and enters the source's positive node, so Im(i)/omega of the source is the capacitance itself, while the mutual admittance of the cell's `sub` port is its negative.

| figure | cell | value |
|---|---|---|
| rhigh_10k_ohm | prim_rhigh_10k | resistance from p to m (Ohm) |
| rppd_1k_ohm | prim_rppd_1k | resistance from p to m (Ohm) |
| cmim_2p_pf | prim_cmim_2p | capacitance from top to bottom at 1 GHz (pF) |
| cmim_2p_bottom_ff | prim_cmim_2p | capacitance from bottom to sub at 1 GHz (fF) |

### Hand calculation

benches/passives.py computes every figure from the kit's model parameters without a simulation (`python -m benches.passives` prints them at each corner). A strip is one kit rhigh or rppd subcircuit with b = 0. The subcircuit passes W = w + xw to its r3_cmc model, and the model adds its own xw (in um) again, so one square of body is w + 2 xw long. The model's zero-bias depletion factor, 1 - dfinf sqrt(dp), divides out of the conductance at zero bias. Each head adds the end resistance rc = rzspec / w with its own temperature coefficients. A strip of drawn width w and body length l therefore has

R = rsh l / (w + 2 xw) x (1 + tc1 dT + tc2 dT^2) + 2 rzspec / w x (1 + tc1rc dT + tc2rc dT^2),

where dT is the temperature less the model's tnom of 27 C. At 27 C this is the sizing study's formula (sizing/resistor.py).

| parameter | rhigh | rppd |
|---|---|---|
| rsh at res_typ, res_bcs, res_wcs | 1360, 1020, 1700 ohm/sq | 260, 234, 286 ohm/sq |
| rzspec | 80e-6 ohm m | 35e-6 ohm m |
| xw (subcircuit and model each) | -0.04 um | 0.006 um |
| tc1, tc2 | -2300e-6 /K, 2.1e-6 /K2 | 170e-6 /K, 0.4e-6 /K2 |
| tc1rc, tc2rc | -2300e-6 /K, 2.1e-6 /K2 | -950e-6 /K, none |

A 1 um rhigh strip has a square of 0.92 um and heads of 160 ohm, and a 1 um rppd strip a square of 1.012 um and heads of 70 ohm. prim_rhigh_10k holds two 1 x 3.275 um rhigh strips in series, 2 x (160 + 1360 x 3.275 / 0.92) = 10002.6 ohm at 27 C. prim_rppd_1k holds two 1 x 7.51 um rppd strips in parallel, (70 + 260 x 7.51 / 1.012) / 2 = 999.72 ohm. The dummies carry no current.

A cap_rfcmim unit of w by l has the plate capacitance of its cmim_core model, cap_carea x w l + 40 aF/um x 2 (w + l), with temperature coefficients of 3.6e-6 /K and 2e-9 /K2. The corner library sets cap_carea to 1.5 fF/um2 at cap_typ and scales it by 0.9 at cap_bcs and 1.1 at cap_wcs, and leaves the perimeter term. prim_cmim_2p holds four units of 18.205 um, 4 x (1.5 x 331.42 + 0.04 x 72.82) fF = 2000.2 fF.

The bottom plate of each unit reaches the substrate through Cox in series with Csub and Rsub in parallel, fitted in the subcircuit to w, l and wfeed (sizing/mim.py takes the same fits). An 18.205 um unit with a 2 um feed has Cox = 6.198 fF, Csub = 60.22 fF and Rsub = 570.9 ohm. At 1 GHz omega Rsub Csub is 0.216, and Im(Y)/omega of the network is 6.167 fF, or 24.67 fF for the four units. No corner or temperature enters this network.

### Bench against hand calculation

The bench values below are from `signoff sim signoff/primitives.toml passives --corner C` on the extracted netlists and the same command with `--schematic` on weave's netlists, at tt, ss and ff, run on 2026-12-24.

| figure | corner | hand | schematic | extracted |
|---|---|---|---|---|
| rhigh_10k_ohm | tt | 10002.6 | 10002.6 | 10002.6 |
| rhigh_10k_ohm | ss | 10853.8 | 10853.8 | 10853.8 |
| rhigh_10k_ohm | ff | 8064.4 | 8064.4 | 8064.4 |
| rppd_1k_ohm | tt | 999.72 | 999.72 | 999.72 |
| rppd_1k_ohm | ss | 1106.16 | 1106.16 | 1106.16 |
| rppd_1k_ohm | ff | 900.42 | 900.42 | 900.42 |
| cmim_2p_pf | tt | 2.0002 | 2.0009 | 2.0187 |
| cmim_2p_pf | ss | 2.1995 | 2.2004 | 2.2182 |
| cmim_2p_pf | ff | 1.8012 | 1.8018 | 1.8195 |
| cmim_2p_bottom_ff | tt | 24.668 | 24.675 | 44.109 |
| cmim_2p_bottom_ff | ss | 24.668 | 24.676 | 44.109 |
| cmim_2p_bottom_ff | ff | 24.668 | 24.675 | 44.108 |

The resistances agree with the hand values within 1e-7 on both netlists, because the extraction gives the same strips and adds no resistance. The schematic's plate capacitance lies 0.04% above the hand value, which is the model's series inductance of about 19 pH a unit at 1 GHz, and its bottom-plate figure lies 0.03% above, from the same inductance and the 1 aF initial-condition capacitor on each pin. On the extracted netlist the plate capacitance is a further 0.89% higher, because Magic adds 6.12 fF from `top` to `bottom` and 11.63 fF from `top` to `sub`.

benches/tests/test_passives.py holds the resistances and the plate capacitance to the hand values within 1% on the extracted netlist at every corner, and all four figures on the schematic at tt. It also simulates single kit strips of four and five squares at each corner and holds their difference to one sheet resistance, with its temperature terms, within 1e-4. A square taken as w + xw would miss that by 4% for rhigh and 0.6% for rppd.

### Limits

Six own rows of signoff/primitives.toml judge the figures on the extracted netlists.

| row | figure | limit | corners | bench (tt / ss / ff) |
|---|---|---|---|---|
| rhigh_10k_target | rhigh_10k_ohm | 9800 to 10200 Ohm | tt | 10002.6 |
| rppd_1k_target | rppd_1k_ohm | 980 to 1020 Ohm | tt | 999.72 |
| cmim_2p_target | cmim_2p_pf | 1.96 to 2.04 pF | tt | 2.0187 |
| rhigh_10k_spread | rhigh_10k_ohm | 7983 to 10970 Ohm | all | 10002.6 / 10853.8 / 8064.4 |
| rppd_1k_spread | rppd_1k_ohm | 891.4 to 1118 Ohm | all | 999.72 / 1106.16 / 900.42 |
| cmim_2p_spread | cmim_2p_pf | 1.783 to 2.222 pF | all | 2.0187 / 2.2182 / 1.8195 |

The target rows hold each value within 2% of its target at tt only, because ss and ff take the kit's wcs and bcs sheet resistance and MIM area capacitance. The spread rows hold at every corner. Their bounds are the least and the greatest hand value over the three corners of the limits file (tt at typ and 27 C, ss at wcs and 85 C, ff at bcs and 0 C), widened by the 1% within which the bench must agree with the hand value and rounded outward to four significant digits.

| row | least hand value | greatest hand value | bounds |
|---|---|---|---|
| rhigh_10k_spread | 8064.40 ohm at ff (1020 ohm/sq, 6.4% up at 0 C) | 10853.76 ohm at ss (1700 ohm/sq, 12.6% down at 85 C) | 7983.76 and 10962.29, so 7983 to 10970 |
| rppd_1k_spread | 900.417 ohm at ff | 1106.158 ohm at ss | 891.41 and 1117.22, so 891.4 to 1118 |
| cmim_2p_spread | 1.80116 pF at ff | 2.19951 pF at ss | 1.78315 and 2.22151, so 1.783 to 2.222 |

The widening matters for the MIM bank, whose extracted value at ss (2.2182 pF) is 0.85% above the kit's greatest value because of the 17.75 fF that the extraction adds to the plate capacitance. The planted fault strip_shortened draws both strips of prim_rhigh_10k 0.1 um short in the placement file, which passes DRC and LVS because the netlist comes from the same file, and rhigh_10k_target catches it at 9707 Ohm (`signoff run signoff/primitives.toml --only faults`, 2026-12-24). A test holds the rows of signoff/primitives.toml equal to the ones that benches/passives.py computes, and another passes each row a value just outside each bound, which must fail. `signoff run signoff/primitives.toml --only spec` of 2026-12-24 met all six rows.

### Bottom plate after extraction

The bottom plate gives 24.68 fF on the schematic and 44.11 fF on the extracted netlist at every corner, 79% more. Magic adds a wiring capacitor of 19.43 fF from `bottom` to `sub` for the four Metal5 plates and their straps, and most of that area lies under the MIM, where the model's Cox already holds the bottom plate's capacitance to the substrate. The block's interstage node carries this capacitance. The test that holds the extracted figure within 10% of the schematic's, and the one that holds it within 1% of the hand value, stay in as strict expected failures and are listed as `miss:case:cmim_bottom_plate_extracted`. No row judges this figure.

The plate capacitance on the extracted netlist holds the hand value within 1% at tt and ss, but at ff it lies 1.02% above it, because the 17.75 fF that Magic adds is a larger share of the smaller capacitance. That test case is a strict expected failure as well, listed as `miss:case:cmim_plate_extracted_ff`. Both lists name sign-off's extraction as the cause, and the schematic's figures, within 0.04% of the hand values, stand in for it.
