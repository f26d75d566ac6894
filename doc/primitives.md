# Primitives

## mos_array

A `mos_array` is a row of sg13_lv_nmos or sg13_lv_pmos fingers with shared diffusion. The gates run vertically and are strapped by a poly bar above the diffusion, contacted over every finger and covered by the Metal1 gate bar (pin `g`). Every diffusion column carries one row of contacts and a Metal1 strip. The source strips run down to a Metal1 source bus below the row (pin `s`), and the drain strips carry Via1 cuts along their length to a Metal2 drain bus over the row (pin `d`). The outer columns are always sources, so the finger count must be even when dummies are drawn.

Dummy fingers sit at both ends of the row. Their gates are contacted on a poly pad under the source bus and their outer diffusion is contacted too, so gate, drain and source of every dummy are on the source net. The netlist lists each dummy as a device with its three terminals shorted, which sign-off LVS drops.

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

## Cells

| cell | primitive | device | fingers | outline |
|---|---|---|---|---|
| prim_nmos | mos_array | sg13_lv_nmos, 8 x 2 um, l 0.13 um, 1 dummy a side | 8 | 6.82 x 4.5 um |
| prim_pmos | mos_array | sg13_lv_pmos, 8 x 2 um, l 0.13 um, 1 dummy a side | 8 | 8.86 x 6.54 um |
| prim_isonmos | isolated_nmos | sg13_lv_nmos, 20 x 2 um, l 0.13 um, 1 dummy a side | 20 | 17.3 x 8.86 um |
| prim_nmos_rf140 | mos_array | sg13_lv_nmos, 70 x 2 um, l 0.13 um, 1 dummy a side | 70 | 38.44 x 4.5 um |

The ports of the mos_array cells are `d g s b` and those of prim_isonmos are `d g s b ring sub`.

## Forward body bias of prim_isonmos

The fbb bench (benches/fbb.sp) holds the source at 0 V, the drain and gate at vdd, the ring at vdd and the substrate at 0 V. It prints the body-pin current at 0.45 V forward body bias, the well capacitance from body to ring at the same bias, and the drop of the constant-current threshold (0.1 uA x W/L at 0.1 V drain-source) from 0 V to 0.3 V forward body bias. The figures below are from the extracted netlist, run `signoff run signoff/primitives.toml` of 2026-12-23.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| ibody_ua, 0 C (0.585 / 0.715 V) | at most 2 | 1.10e-5 / 1.01e-5 | 1.07e-5 / 0.98e-5 | 1.14e-5 / 1.05e-5 |
| ibody_ua, 85 C (0.585 / 0.715 V) | at most 2 | 0.0336 / 0.0336 | 0.0335 / 0.0335 | 0.0336 / 0.0336 |
| vth_shift_mv | at least 30 | 44.2 | 45.2 | 43.9 |
| cwell_ff | at least 40 (own row) | 80.6 | 86.5 | 77.2 |

The body current on the extracted netlist is about 2.5 times the 13.3 nA that the schematic gave at 85 C in a run of the same deck with `signoff sim --schematic`. The cause of the difference was not traced. Both are far below the limit.
