# Own layout checks

The specification asks for seven layout checks that the sign-off command does not make, and an eighth, the LEF cover check, stands in for a check of sign-off's that passed a broken abstract. They are product code in checks/, in KLayout Python: the `klayout` module of the Python environment (.venv), the kit's LVS deck run_lvs.py, and `klayout -zz` for the kit's PCells. `make checks` runs each one on every cell of the Makefile's cell list and writes its findings to build/checks/CHECK.txt. Any failure fails `make checks`, and so does any input that a check cannot read (a missing or garbled file, a missing layer, a deck run that does not end or writes no netlist). `make test` runs the checks' tests (`make test-checks`, checks/tests/) and then the checks themselves. A single check runs as `.venv/bin/python -m checks.NAME CELL...` from the project's root, with `$PDK_ROOT` set for the two that run the kit deck.

| check | module | fails on |
|---|---|---|
| kit LVS agreement | checks/kit_lvs.py | any difference in model, finger width, length, nets or finger count between the kit deck's extraction and the own netlist; a resistor strip or MIM unit that differs in model, w, l, bends, wfeed or nets; a device on one side only; the body of an isolated NMOS that is not its own net |
| PCell peer | checks/pcell_peer.py (draws with checks/pcell_draw.py) | a finger width, length or finger count more than 1% away from that of the same device drawn by the kit's PCell; a resistor strip or MIM unit whose w or l is more than 1% away from the kit's rppd, rhigh or rfcmim PCell, or a strip whose drawing differs from the PCell's on any of its layers |
| layout script, rings | checks/rings.py | a body, tie or isolation ring that is not closed around its devices, nBuLay that does not cover the isolated well or reaches past the NWell ring, no closed substrate ring around an isolation ring; a tie ring that is not closed around the resistor bodies or around each MIM unit, or is not on `sub` |
| latch-up ties (LU.b) | checks/latchup.py | N+ active outside a well farther than 20 um from a contacted substrate tie of its own p-region |
| wide-line spacing | checks/wide_space.py | a space below 0.22 um beside Metal1 wider than 0.3 um, below 0.24 um beside Metal2 to Metal5 wider than 0.39 um (run above 1 um), below 0.6 um where width and run pass 10 um, below 5 um on TopMetal2 (width above 5 um, run above 50 um) |
| layout script, symmetry | checks/symmetry.py | a pair or mirror whose device fingers or gate and drain wiring do not map as its arrangement requires under a half-turn, or whose devices' centroids are apart |
| dummies and cuts | checks/dummies.py | an array row whose gate stripes are not its fingers between its dummies at both ends, as the placement file gives them; a row of resistor strips without its dummy strips at both sides or with a dummy head off `sub`; a contact that is not exactly 0.16 um square (the contact bars of resistor heads are left to the PCell peer) or a Via1 that is not exactly 0.19 um square |
| LEF cover | checks/lef_cover.py | a piece of metal (Metal1 to TopMetal2, merged) under no PIN PORT or OBS rect of its layer in the cell's LEF macro; a LEF line that the reader does not take, a coordinate off the GDS grid, an ORIGIN other than 0 0, an unknown layer or no MACRO of the cell's name |

The LEF cover check stands in for sign-off's lef check until that check is mended, because the lef check passed the GDS of draw 47 of the random fault draw (seed 20261225). The case is listed as `miss:case:lef_metal_uncovered` in signoff/pending.

## Kit LVS agreement

The kit's run_lvs.py extracts the cell's GDS in deep mode with `--net_only --no_simplify --top_lvl_pins`. Without simplification every finger is a device of its own, so the comparison needs no finger count from the deck. The check reads every MOS element of both netlists: the deck's M lines, and the own netlist's X lines of sg13_lv_nmos and sg13_lv_pmos, one instance of ng fingers or one instance per finger. Each element becomes fingers, each with model, finger width, length, gate net, body net and the pair of diffusion nets. The two sides must hold the same fingers the same number of times. Widths and lengths are compared in whole nanometres, so they must agree exactly.

Nets are matched by their names. The deck names a net by its label, and weave labels every port. Every net of the eight cells is a port. A cell with an unlabelled inner net would fail the check, because the deck names such a net $N; the check will need to match such nets by their connections before a cell has one. Where one net carries two labels, the deck joins them with '|' (`b|sub` for prim_isonmos with its NWell ring and nBuLay deleted, a probe of 2026-12-24), and the check fails on such a net. For each isolated_nmos of the placement file, the own netlist must put every body of the primitive on the primitive's `b` net. Some extracted device must have its body on that net, and no extracted body may carry the `sub` label.

The deck does not write the ports `ring` and `sub` of prim_isonmos, because no device connects to them. The check compares devices, so these ports do not count. On the eight cells the extractions agree with the own netlists: 10 fingers each for prim_nmos, prim_pmos and prim_guarded, 22 for prim_isonmos, 72 for prim_nmos_rf140, 18 for prim_pair_id, 20 for prim_pair_cc and 24 for prim_mirror_p, dummies included (`make checks`, 2026-12-24).

## PCell peer

For each device of a primitive, checks/pcell_draw.py draws the kit's nmos or pmos PCell in `klayout -zz`, with KLAYOUT_PATH set to the kit's klayout folder and technology sg13g2. It gives the PCell the device's total width, length and finger count as strings, such as w '16u', l '0.13u' and ng '8'. A ptap1 PCell labelled `sub` is placed 3 um beside the device, so that the substrate has a name. The peer of an isolated_nmos is the nmos PCell inside the kit's isolbox PCell, with 3 um of well all round and a ptap1 labelled `b` inside the box. The kit deck extracts the cell and the peer as above. The device's fingers are found in the cell's extraction by their gate and diffusion nets, as given below. They must match the peer's fingers in finger width, length and count, each within 1%. The kit's PCell library writes its preprocessed modules under fixed names into the temporary folder and deletes them, so two KLayout runs that start together can race there (a CI run of 2026-12-24 failed on /tmp/ntap1_code_pre.py). Each drawing therefore runs with TMPDIR set to a folder of its own beside the peer's GDS; 16 drawings, 8 at a time, then all passed (a probe).

A mos_array or isolated_nmos is one device. A pair or mirror is two devices, A and B, and each has two fingers for every unit of its letter over all rows of the pattern. Each device has a peer and a run folder of its own (PRIMITIVE_A and PRIMITIVE_B under build/checks/pcell_peer/CELL).

| primitive | device | gate on | a diffusion on |
|---|---|---|---|
| mos_array, isolated_nmos | the array | `g` | any net but `g` |
| pair | A | `ga` | `da` |
| pair | B | `gb` | `db` |
| mirror | A, the diode-connected reference | `g` | `g` |
| mirror | B, the output | `g` | `d` |

Result (`make checks`, 2026-12-24; the body nets as the kit deck extracts them):

| cell | cell's fingers | PCell's fingers | body in the cell | body in the peer |
|---|---|---|---|---|
| prim_nmos | 8 x 2 um, l 0.13 um | 8 x 2 um, l 0.13 um | `b`, the label on the cell's P+ ring | the substrate net, which a ptap1 device ties to `sub` |
| prim_pmos | 8 x 2 um, l 0.13 um | 8 x 2 um, l 0.13 um | `b`, the label on the cell's N+ ring | the PCell's NWell, an unlabelled net: the PCell draws no tie |
| prim_isonmos | 20 x 2 um, l 0.13 um | 20 x 2 um, l 0.13 um | `b`, the cell's isolated p-well | the isolated p-well, which a ptap1 inside the box ties to `b`; an isolbox device joins p-well, n-isolation and substrate |
| prim_nmos_rf140 | 70 x 2 um, l 0.13 um | 70 x 2 um, l 0.13 um | `b` | the substrate net, tied to `sub` |
| prim_guarded | 8 x 2 um, l 0.13 um | 8 x 2 um, l 0.13 um | `vss`, the label on the body ring and the substrate ring | the substrate net, tied to `sub` |

The matched-device cells pass as well (the module run on the three cells as built at 18:28 on 2026-12-24):

| cell | device | cell's fingers | PCell's fingers | body in the cell | body in the peer |
|---|---|---|---|---|---|
| prim_pair_id | m1_A, m1_B | 8 x 2 um, l 0.13 um each | 8 x 2 um, l 0.13 um each | `b` | the substrate net, tied to `sub` |
| prim_pair_cc | m1_A, m1_B | 8 x 2 um, l 0.13 um each | 8 x 2 um, l 0.13 um each | `b` | the substrate net, tied to `sub` |
| prim_mirror_p | m1_A | 4 x 1 um, l 1 um | 4 x 1 um, l 1 um | `b` | the PCell's NWell, unlabelled |
| prim_mirror_p | m1_B | 16 x 1 um, l 1 um | 16 x 1 um, l 1 um | `b` | the PCell's NWell, unlabelled |

So the kit deck ties the body of its nmos PCell to the substrate when the device stands alone. Inside the isolbox PCell it gives the body a net of its own and extracts an isolbox device across the three regions. The deck extracts a ptap1 PCell as a device (R ptap1) between its Metal1 net and the region below, not as a wire. prim_isonmos draws no isolbox marker, so its extraction holds no isolbox device, and its body is the labelled net `b` itself (doc/primitives.md, The isolbox marker).

## Rings

The check reads the placement file to know which rings the cell must have. It then proves them on the GDS, after merging each layer:

- P+ tie is Activ and pSD outside NWell. N+ tie is Activ without pSD inside NWell. The gates are GatPoly over Activ.
- mos_array, pair or mirror of sg13_lv_nmos: every gate outside NWell lies in the one hole of a closed P+ tie polygon.
- mos_array, pair or mirror of sg13_lv_pmos: every gate inside NWell lies in the one hole of a closed N+ tie polygon.
- isolated_nmos: an NWell polygon with one hole holds the gates. Inside that hole, a closed P+ body ring holds the gates. A closed N+ tie ring lies within the NWell ring, with its hole around the NWell ring's hole. nBuLay covers the whole hole and, where it touches the hole, lies inside the ring's outer edge. A closed P+ substrate ring holds the whole NWell ring in its hole.

A gap cut only in pSD also opens a P+ ring, because the Activ there becomes N+ (case nmos_psd_gap). On the five cells every ring is closed. For prim_isonmos the NWell ring starts at (0.73, 0.73) um, and nBuLay covers 99.26 um2 of its outline. For prim_guarded the NWell guard ring starts at (0.9, 0.9) um, around the substrate ring and the body ring (`make checks`, 2026-12-24). The guard rings substrate_ring and isolation_ring count as one more P+ ring and one more NWell ring. An isolation_ring needs a closed P+ ring and a closed N+ tie inside it, and with `nbulay = true` also the nBuLay of an isolated_nmos.

A pair or mirror draws one body ring around all its rows, so a two-row cell needs one closed ring whose hole holds the gates of both rows. The P+ body rings of prim_pair_id and prim_pair_cc and the N+ body ring of prim_mirror_p are closed (the module run on the three cells as built at 18:28 on 2026-12-24).

The faults isolation_ring_open and tie_ring_gap of signoff/primitives.toml plant, through tests/faults/ring_gap.py, the two ring gaps of the random fault draw that passed DRC and LVS:

- prim_isonmos: a 0.62 um gap across the left side of the NWell ring, with the N+ tie stopped 0.24 um short of it and the tie's contacts in that stretch removed.
- prim_pmos: a 0.5 um gap in the Activ of the N+ body ring, with the contacts within 0.07 um of the cut removed.

The kit's DRC deck (run_drc.py with its default tables, a probe of 2026-12-24) reports on both faulted GDS only the density rules (M2.j to M5.j, TM1.c, TM2.c, GFil.g) that it also reports on the clean prim_pmos. So the gaps have clean ends. Their LVS was not run again here; the draw had found that both pass it.

## Latch-up ties

N+ active is Activ without pSD (and without nSD's block purpose). Such active is outside a well where it lies outside NWell and outside PWell's block purpose. A substrate tie is P+ active with a contact on it, in the same p-region as the N+ active. The p-regions are the parts of the cell's frame outside NWell. A part that lies wholly over nBuLay is an isolated p-well. Every other part belongs to the one substrate, because without nBuLay below it a ring's inside joins the substrate. The check grows the ties by a polygon inscribed in a 20 um circle, with at most 0.25 nm of sagitta, and fails on any N+ active left outside. It then finds the worst distance by bisection to 1 nm, bracketed first by 64-corner polygons inscribed in and drawn around the circle.

In every NMOS cell (prim_guarded included) the worst distance is 1.760 um (`make checks`, 2026-12-24). By hand for prim_nmos: the N+ active spans y 1.37 to 3.37 um, inside the hole of the P+ ring from y 0.49 to 4.01 um. The row is 5.4 um long, so the farthest point is at half the hole's height, (4.01 - 0.49) / 2 = 1.76 um from the ring. prim_pmos has no N+ active outside a well. The case diagonal holds the check to a second hand calculation: the far corner (13, 13) um of an N+ square lies sqrt(12^2 + 9^2) = 15 um from the tie's corner (1, 4) um, and the check reports 15.000 um.

## Wide-line spacing

The wide part of a layer is what an opening by half the rule's width leaves (exact for Manhattan shapes, which are all that weave draws). A line of exactly that width vanishes, and one a grid step wider stays. Every space below the rule's limit between facing edges of the layer is found with projection metrics, so the run of a space is the length over which its two edges face each other. A space counts when the part of its edges that bounds a wide part is longer than the rule's run. The check reports each space that breaks a rule, and the least of them for each rule and cell. The five cells have one wide part each on Metal1 (over 0.3 um) and on Metal2 (over 0.39 um), and none past 10 um. None of them has a space below a limit (`make checks`, 2026-12-24).

## Symmetry

The symmetry check reads the GDS and its port labels, never the generator's netlist. It traces nets from the layout: diffusion (Activ not under GatPoly) and GatPoly through Cont to Metal1, and up through each via to TopMetal2, and it names a net by the label on it. Which primitives are pairs or mirrors, their pattern and the labels of their nets come from the placement file. A gate finger is a GatPoly-over-Activ polygon. It belongs to device A of a pair when its gate is on `ga` and one of its sides on `da`, and to B likewise; in a mirror both gates are on `g`, and the reference A has a side on `g` and the output B a side on `d`. A dummy has its gate on the source. A finger on a device's gate that fits neither device fails, and so does a device without fingers or with a finger count other than its pattern's. The wiring of a device is every shape of its gate net and its drain net on GatPoly, Cont and the metals and vias, and that of a mirror's output includes the common gate.

| arrangement | fingers | wiring |
|---|---|---|
| interdigitated | A reflected about the vertical line through the centre of all device fingers equals B exactly, and so does A turned by half a turn about that centre | A turned by half a turn equals B's wiring or A's own |
| common_centroid, mirror | the area-weighted centroids of A and B are equal (compared by cross-multiplying database units), twice the centroid lies on the 5 nm grid, and each device turned by half a turn about it equals itself | each device turned by half a turn equals its own wiring or its partner's |

The wiring is held to the half-turn in both arrangements. Under the reflection about the row's vertical axis, a wire that joins A's fingers across the axis would meet its own image, which would be B's, so no wiring of two interleaved nets is symmetric that way. The comparisons are exact on the database grid, so one shape moved by 5 nm fails. On the new cells every finger and every wiring shape maps: prim_pair_id maps its 8 fingers of A onto the 8 of B about x = 5.44 um, prim_pair_cc holds both centroids at (4.395, 5.39) um, and prim_mirror_p holds its 4 reference and 16 output fingers at (10.635, 4.8) um (`make checks`, 2026-12-24). Cells without a pair or mirror give one line saying so.

The check compares whole nets, so it will need to be limited to a primitive's own area once a pair's nets run to other devices of a larger cell. It does not compare sources, bodies or dummies, and it takes a cut as connecting whatever it overlaps, without its enclosure.

## Dummies and cuts

Sign-off LVS drops shorted dummies, so it passes a row that has lost one. The kit's DRC decks apply Cnt.a to square contacts only. This check reads the placement file and the GDS. A row is an Activ polygon with gates on it (GatPoly over Activ), and its stripes are read in order along it. A stripe is a finger when its poly polygon holds more than one stripe of the row, so it reads the single strap of a mos_array and the two straps of a pair, one on each side of the row, alike. A lone stripe is a dummy, because weave gives every dummy a poly polygon of its own. Each mos_array and isolated_nmos must have a row whose pattern is its dummy count of lone stripes, then its finger count of finger stripes, then its dummy count of lone stripes again. Each row of a pair's or mirror's pattern must have such a row, with two finger stripes for every unit of that row. No row may be left over. Two dummies joined by poly therefore read as fingers and fail the row. Every Cont shape must be a 0.16 um square and every Via1 a 0.19 um square, exactly. On the five cells every row matches and every cut is square: 132 contacts and 20 Via1 cuts for prim_nmos and prim_pmos, 296 and 20 for prim_guarded, 512 and 50 for prim_isonmos, and 752 and 175 for prim_nmos_rf140 (`make checks`, 2026-12-24). The matched-device cells match as well, with one row of 16 fingers for prim_pair_id, two rows of 8 for prim_pair_cc and two rows of 10 for prim_mirror_p. They hold 224 contacts and 95 Via1 cuts, 256 and 110, and 248 and 114 (the module run on the three cells as built at 18:28 on 2026-12-24).

The faults dummy_finger_deleted and contact_narrowed of signoff/primitives.toml plant the other two survivors of the random fault draw (seed 20261223). tests/faults/dummy_deleted.py deletes the gate stripe of prim_pmos's left dummy, and leaves its pad and contact (draw 1). tests/faults/contact_narrowed.py narrows one contact of prim_isonmos's body ring to 0.105 x 0.16 um (draw 14). Both are caught by this check.

## Resistor strips and MIM banks

The kit deck extracts every strip of prim_rhigh_10k and prim_rppd_1k as an rhigh or rppd device, and the check compares model, w, l, bends and nets with the own netlist. The deck purges a device whose terminals all lie on one net, whatever its options, so the dummy strips (all three terminals on `sub`) are left out on both sides and named in a note, and the dummies check proves them by shape and net instead. The node between the two series strips of prim_rhigh_10k carries no label, and the check pairs the own net `r1_n1` with the deck's unlabelled net by the devices on it. The deck reads one rfcmim device from each PWell block region that holds exactly one MIM, takes its wfeed from the Metal5 that crosses the region's edge and its substrate terminal from the region grown by 1 um, which must reach a P+ tie. It extracts the four units of prim_cmim_2p with w and l of 18.205 um and wfeed of 2 um.

The PCell peer of a strip is the kit's rppd or rhigh PCell with the strip's w and l and b = 0. The extracted w and l of every strip must lie within 1% of the peer's, and every strip, dummies included, moved onto the peer, must equal it on PolyRes, HeatRes, GatPoly, Cont, SalBlock, EXTBlock, pSD and nSD. The peer of a MIM unit is the kit's rfcmim PCell with the unit's w and l and wfeed of 2 um, and each unit's MIM shape must equal the peer's. The rings check finds the tie ring around the strips closed, and each MIM unit in a hole of the bank's tie grid of its own.

Result (`make checks`, 2026-12-24): every check passes on the three cells. kit_lvs finds 2 rhigh, 2 rppd and 4 cap_rfcmim devices in agreement, pcell_peer finds every strip equal to its PCell on all eight layers and every unit of the PCell's size, and dummies finds one dummy strip at each side of both strip rows with every dummy head on `sub`.

## LEF cover

The check reads build/CELL/CELL.gds and build/CELL/CELL.lef. It takes the drawing purpose of Metal1 to Metal5, TopMetal1 and TopMetal2 from the GDS, flattened through the hierarchy and merged, and subtracts the union of every PIN PORT and OBS rect of the same layer in the LEF macro of the cell's name. Every piece that is left fails and is reported with its layer, its area in um2 and its bounding box in um. Nets are not compared, and the LEF's rects on cut layers are read but not compared. A shape that ends exactly on the edge of a rect passes, and one that ends 1 nm past it fails.

The LEF is read by a reader of its own, one statement to a line, as weave writes it. It takes VERSION, BUSBITCHARS, DIVIDERCHAR and MACRO at the top of the file, CLASS, FOREIGN, ORIGIN, SIZE, SYMMETRY, SITE, PROPERTY, PIN and OBS in a macro, DIRECTION, USE, SHAPE, PROPERTY and PORT in a pin, LAYER and RECT in a port or obstruction, and the END of each block, closed by END LIBRARY. Any other statement, or one out of its place, is an error with the file and line, and so is a RECT that is not four numbers or has no area. A coordinate must lie on the GDS database grid (1 nm). The layer must be a routing or cut layer of the kit's technology LEF (Metal1 to TopMetal2, Cont, Via1 to Via4, TopVia1 and TopVia2). ORIGIN and the point of FOREIGN are not read, so anything but 0 0 is an error. A missing GDS or LEF, a LEF without a MACRO of the cell's name and a GDS without metal fail as well.

The fault lef_metal_uncovered of signoff/primitives.toml is draw 47 of the random fault draw (seed 20261225). tests/faults/metal3_bar_moved.py moves the right Metal3 bar of prim_mirror_p's source frame (x 18.42 to 19.02 um, y 2.58 to 7.02 um) up by 0.245 um. Sign-off's lef check reported 0 pieces of metal under no PIN or OBS for that GDS. This check reports one piece of 0.147 um2 at (18.420, 7.020; 19.020, 7.265) um, which is the 0.6 x 0.245 um that the bar leaves above the frame.

Result (the module run on the eleven cells as built, 2026-12-25):

| cell | metal layers | rects in the LEF | result |
|---|---|---|---|
| prim_cmim_2p | Metal1, Metal5, TopMetal1 | 22 | passes |
| prim_guarded | Metal1, Metal2 | 27 | passes |
| prim_isonmos | Metal1, Metal2 | 38 | passes |
| prim_mirror_p | Metal1, Metal2, Metal3 | 73 | passes |
| prim_nmos | Metal1, Metal2 | 18 | passes |
| prim_nmos_rf140 | Metal1, Metal2 | 80 | passes |
| prim_pair_cc | Metal1, Metal2, Metal3 | 73 | passes |
| prim_pair_id | Metal1, Metal2, Metal3 | 49 | passes |
| prim_pmos | Metal1, Metal2 | 18 | passes |
| prim_rhigh_10k | Metal1 | 19 | passes |
| prim_rppd_1k | Metal1 | 18 | passes |

Its tests are in checks/tests/test_lef_cover.py and write their cases with klayout.db at test time. Every built cell passes. A piece on a rect's edge passes and 1 nm past it fails, a shape under a rect of another layer fails, two rects that cover a shape only together pass, and a shape of a child cell counts where it is placed. The draw-47 fault, run on a copy of the built prim_mirror_p, fails with the piece at its place and of the hand area, and the fault script refuses a GDS that no longer holds the bar. A garbled RECT, an unknown statement, an unknown layer, a coordinate off the grid, an ORIGIN of 0.5 0, a block out of place or not closed, no END LIBRARY, no MACRO of the cell's name, a missing LEF or GDS and a GDS without metal fail with an error.

## Tests

checks/tests/ holds the tests, 323 in all. Their layout cases are written at test time by small KLayout scripts in tests/cases/checks/ (rings_cases.py, latchup_cases.py, wide_space_cases.py, dummies_cases.py, symmetry_cases.py and strip_cases.py, with the helpers in draw.py). The netlist cases of the agreement check are in tests/cases/checks/kit_lvs/, written by hand apart from extracted_cut_short.cir, which holds the first lines of a deck extraction of prim_isonmos.

- Rings: a closed and an opened ring of each kind, a guarded NMOS (body ring, substrate ring, NWell guard ring without nBuLay) closed and with a gap in its substrate ring, its NWell or its N+ tie, a gap in pSD only, an isolated NMOS with a gap in the NWell ring (the draw's gap), in its N+ tie, in its body ring and in its substrate ring, nBuLay short of the hole and beyond the outer edge, no substrate ring, a GDS without nBuLay or without NWell, an empty cell, a garbled and a missing file, a placement file with no primitive, and primitives for which the check has no ring rule (an unknown kind or device, a pair of an unknown device and a mirror without one). A pair and a mirror each pass with a closed ring around one row and around two rows, and fail with a gap in the ring or with the second row outside it. Placement files give one body ring of the right polarity for a pair or a mirror of either device, and one per primitive, so two pairs in one ring fail.
- Latch-up: a tie at 19.99 um (passes) and at 20.01 um (fails, reported as 20.010 um), two N+ areas at 15 and 18 um in both orders (worst 18 um), the diagonal case, an uncontacted tie, a tie across an isolation ring (fails) and inside it (4 um), the same ring without nBuLay (the outer tie counts, 9 um), N+ only in NWell, a GDS without Activ, a garbled and a missing file.
- Wide spacing: 0.215 um (fails) and 0.225 um (passes) beside a 0.31 um Metal1 line, a line of exactly 0.3 um, a run of exactly 1 um (passes) and of 1.005 um (fails), 0.235 and 0.245 um beside a 0.40 um Metal2 line, a 0.39 um line, Metal5, 0.59 and 0.61 um beside a 10.01 um line over 10.01 um on Metal1 and Metal3, a line of exactly 10 um, 4.99 and 5.01 um on TopMetal2 over 50.01 um and a run of exactly 50 um, a notch inside one polygon, two spaces of 0.20 and 0.21 um in both orders (least 0.200 um), a GDS without Metal1, a garbled and a missing file.
- Agreement: the built netlist and a per-finger netlist with as, ad, ps and pd agree with the extraction of the built prim_isonmos. A netlist with one finger fewer fails, and so do one with the body tied to the substrate, one with a third dummy, one with l 0.14 um and one with 2.005 um fingers. An extraction whose body carries the label `sub` fails, and so do a line that cannot be read, an extraction cut short, a missing subcircuit, a missing GDS, a deck run that exits with an error, one that writes no netlist, one that does not end and an unset PDK_ROOT.
- Dummies and cuts: a clean row of 4 fingers with a dummy at each end, a row with the left dummy, the right dummy or a finger missing, a contact of 0.16 um (passes), of 0.155 um and of 0.16 x 0.165 um, a Via1 of 0.2 um, an empty cell, a placement file that names a cell the GDS does not hold, and a garbled file. Two dummies joined by poly fail. A pair row of 4 units with its two straps passes, and so do two pair rows and mirror rows with the reference's strap first or last. A pair row fails with its left or right dummy missing, with an extra dummy and with a finger cut off its strap. A pattern of two rows fails on a GDS of one row, and a pattern of one row fails on a GDS of two. A missing, empty or garbled pattern, a negative or non-numeric dummy count and a finger count of 0 fail.
- PCell peer: widths 0.95% apart pass and 1.05% apart fail, in both orders, and so does a length 1.5% apart. Finger counts of 7 and 8 fail in both orders. A gate net with no finger fails, and so do an unknown model and an isolated PMOS. A pair is two devices of 8 fingers for the pattern ABAB, BABA, and a mirror of BBABB, BBABB a reference of 4 and an output of 16. Each device is compared with its own fingers only, a finger short on either device fails that device alone, and a mos_array leaves out a finger with `g` on a diffusion that a mirror takes as its reference. A pair device or a mirror reference with no finger fails, and so do a pattern without one of the letters, a garbled pattern, a missing net and an array without a finger count. A drawn PCell extracts to its 8 fingers of 2 um at 0.13 um.
- Symmetry: an interdigitated pair (as drawn, with its labels swapped and turned by a quarter turn), a common-centroid pair (as drawn, with its labels swapped and moved by 5 nm) and a mirror pass. A finger moved by 5 nm across the row or along its length, a Via1 of A's drain moved by 5 nm, centroids 5 nm apart, one unit swapped, two fingers moved in opposite directions (centroid kept) and a whole cell moved by 1 nm off the grid fail, each with the labels swapped as well, with the same verdict. A missing GDS, a garbled GDS, labels that name no device net, a label on no shape, two device labels on one net, a missing net key and a bad arrangement or pattern fail with an error. A cell without a pair passes with a line saying so.
- Resistor strips and MIM banks: both built strip cells agree with the deck, and so do their device lines in either order. A strip 3.28 um long, strips in parallel where the layout has them in series, the middle net split in two, the substrate on `m` and one bend each fail, and so do a MIM unit of wfeed 2.5 um, swapped plates and m=2. A strip without a substrate net, a MIM without wfeed, an element letter that does not fit its model, a missing deck log and an empty deck netlist fail with an error. The PCell peer passes upright, rppd and quarter-turned rows, and fails on a pSD 5 nm wide, a contact bar 5 nm short, a missing SalBlock, an rhigh strip against the rppd peer, a body count of 3 or 5 and a MIM unit 5 nm wide. The rings check passes a closed strip ring and a bank whose four units each sit in a hole of the tie grid, and fails on a gap in Activ or pSD, a body outside the ring, a ring on `vss`, a gap in the bank's ring, four units in one hole, a missing PolyRes and a missing `sub` label. The dummies check fails on a dummy head on `p`, a floating head, a missing dummy, a strip with both heads on `sub`, a body with one head and a contact bar off a resistor head.
