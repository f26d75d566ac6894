"""Writes the cases of the ring check (checks/rings.py) into a folder: CASE.gds and CASE.toml for each.

Run by checks/tests/test_rings.py; python tests/cases/checks/rings_cases.py OUTPUT_FOLDER.
Lengths in um. The device is one gate stripe across a 4 x 2 um Activ; each ring is 0.5 um wide. A pair or
mirror case has the same device and ring, and its two-row cases a second device 5 um above the first.
"""

from draw import Case, folder_from_argv

PLACE = """# written by tests/cases/checks/rings_cases.py
cell = "{name}"
ports = {ports}

[[primitive]]
name = "m1"
kind = "{kind}"
device = "{device}"
nets = {nets}
"""

PINS = {
    "pair": ("da", "db", "ga", "gb", "s", "b"),
    "mirror": ("g", "d", "s", "b"),
}


def device(case, pmos=False):
    case.box("Activ", 0, 0, 4, 2).box("GatPoly", 1.8, -0.3, 1.93, 2.3)
    if pmos:
        case.box("pSD", -0.2, -0.2, 4.2, 2.2)
    return case


def body_ring(case, pmos=False):
    """A tie ring 1.5 um outside the device: P+ for an NMOS, N+ inside NWell for a PMOS."""
    case.ring("Activ", -1.5, -1.5, 5.5, 3.5, 0.5).box("Cont", -1.33, 0.92, -1.17, 1.08)
    if pmos:
        case.box("NWell", -2.5, -2.5, 6.5, 4.5)
    else:
        case.ring("pSD", -1.7, -1.7, 5.7, 3.7, 0.9)
    return case


def isolated(case, nwell=True, tie=True, nbulay=(-3.4, -3.4, 7.4, 5.4), substrate=True):
    """NMOS with body ring, NWell ring (1.25 um) with its N+ tie ring, nBuLay and a P+ substrate ring."""
    body_ring(device(case))
    if nwell:
        case.ring("NWell", -4, -4, 8, 6, 1.25)
    if tie:
        case.ring("Activ", -3.6, -3.6, 7.6, 5.6, 0.5).box("Cont", -3.43, 0.92, -3.27, 1.08)
    if nbulay:
        case.box("nBuLay", *nbulay)
    if substrate:
        case.ring("Activ", -5, -5, 9, 7, 0.5).ring("pSD", -5.2, -5.2, 9.2, 7.2, 0.9)
        case.box("Cont", -4.83, 0.92, -4.67, 1.08)
    return case


GUARDED = """# written by tests/cases/checks/rings_cases.py
cell = "{name}"
ports = ["d", "g", "s", "vss", "vdd"]

[[primitive]]
name = "m1"
kind = "mos_array"
device = "sg13_lv_nmos"
nets = {{ d = "d", g = "g", s = "s", b = "vss" }}

[[primitive]]
name = "guard"
kind = "substrate_ring"
around = ["m1"]
nets = {{ tie = "vss" }}

[[primitive]]
name = "well"
kind = "isolation_ring"
around = ["guard"]
nbulay = false
nets = {{ tie = "vdd" }}
"""


def guarded(case):
    """An NMOS with its body ring, a P+ substrate ring around it and an NWell guard ring (0.78 um) around that."""
    body_ring(device(case))
    case.ring("Activ", -2.5, -2.5, 6.5, 4.5, 0.5).ring("pSD", -2.7, -2.7, 6.7, 4.7, 0.9)
    case.box("Cont", -2.33, 0.92, -2.17, 1.08)
    case.ring("NWell", -3.59, -3.59, 7.59, 5.59, 0.78)
    case.ring("Activ", -3.35, -3.35, 7.35, 5.35, 0.3).box("Cont", -3.28, 0.92, -3.12, 1.08)
    return case


def two_rows(case, pmos=False, ring_top=8.5):
    """Two devices inside one body ring, or with ring_top lowered, the upper one outside it."""
    device(case, pmos).box("Activ", 0, 5, 4, 7).box("GatPoly", 1.8, 4.7, 1.93, 7.3)
    case.ring("Activ", -1.5, -1.5, 5.5, ring_top, 0.5).box("Cont", -1.33, 0.92, -1.17, 1.08)
    if pmos:
        case.box("pSD", -0.2, 4.8, 4.2, 7.2).box("NWell", -2.5, -2.5, 6.5, 9.5)
    else:
        case.ring("pSD", -1.7, -1.7, 5.7, ring_top + 0.2, 0.9)
    return case


def cases():
    yield "pair_closed", "pair", "sg13_lv_nmos", body_ring(device(Case("pair_closed")))
    yield "pair_gap", "pair", "sg13_lv_nmos", body_ring(device(Case("pair_gap"))).cut("Activ", -1.6, 0.25, -0.9, 0.75)
    yield "pair_two_rows_closed", "pair", "sg13_lv_nmos", two_rows(Case("pair_two_rows_closed"))
    yield "pair_row_outside", "pair", "sg13_lv_nmos", two_rows(Case("pair_row_outside"), ring_top=3.5)
    yield "mirror_closed", "mirror", "sg13_lv_pmos", body_ring(device(Case("mirror_closed"), True), True)
    yield "mirror_gap", "mirror", "sg13_lv_pmos", body_ring(device(Case("mirror_gap"), True), True).cut(
        "Activ", -1.6, 0.25, -0.9, 0.75
    )
    yield "mirror_two_rows_closed", "mirror", "sg13_lv_pmos", two_rows(Case("mirror_two_rows_closed"), True)
    yield "nmos_closed", "mos_array", "sg13_lv_nmos", body_ring(device(Case("nmos_closed")))
    # a 0.5 um gap across the left side of the ring, pSD left whole
    yield "nmos_gap", "mos_array", "sg13_lv_nmos", body_ring(device(Case("nmos_gap"))).cut("Activ", -1.6, 0.25, -0.9, 0.75)
    # the gap in pSD only: the Activ stays whole, but that part of it is N+
    yield "nmos_psd_gap", "mos_array", "sg13_lv_nmos", body_ring(device(Case("nmos_psd_gap"))).cut("pSD", -1.8, 0.25, -0.9, 0.75)
    yield "pmos_closed", "mos_array", "sg13_lv_pmos", body_ring(device(Case("pmos_closed"), True), True)
    yield "pmos_gap", "mos_array", "sg13_lv_pmos", body_ring(device(Case("pmos_gap"), True), True).cut(
        "Activ", -1.6, 0.25, -0.9, 0.75
    )
    yield "iso_closed", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_closed"))
    # the gap of the random draw: 0.62 um of NWell, the N+ tie stopped 0.24 um short of it
    yield "iso_nwell_gap", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_nwell_gap")).cut(
        "NWell", -4.1, 0.69, -2.7, 1.31
    ).cut("Activ", -3.7, 0.45, -3.0, 1.55).cut("Cont", -3.5, 0.8, -3.2, 1.2)
    yield "iso_tie_gap", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_tie_gap")).cut("Activ", -3.7, 0.25, -3.0, 0.75)
    yield "iso_body_gap", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_body_gap")).cut("Activ", -1.6, 0.25, -0.9, 0.75)
    yield "iso_nbulay_short", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_nbulay_short"), nbulay=(-2.5, -2.5, 6.5, 4.5))
    yield "iso_nbulay_wide", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_nbulay_wide"), nbulay=(-4.2, -3.4, 7.4, 5.4))
    yield "iso_no_substrate", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_no_substrate"), substrate=False)
    yield "iso_substrate_gap", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_substrate_gap")).cut(
        "Activ", -5.1, 0.25, -4.4, 0.75
    )
    yield "iso_no_nbulay", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_no_nbulay"), nbulay=None)
    yield "iso_no_nwell", "isolated_nmos", "sg13_lv_nmos", isolated(Case("iso_no_nwell"), nwell=False)
    yield "empty", "mos_array", "sg13_lv_nmos", Case("empty")
    yield "guarded_closed", GUARDED, None, guarded(Case("guarded_closed"))
    yield "guarded_substrate_gap", GUARDED, None, guarded(Case("guarded_substrate_gap")).cut("Activ", -2.6, 0.25, -1.9, 0.75)
    yield "guarded_well_gap", GUARDED, None, guarded(Case("guarded_well_gap")).cut("NWell", -3.7, 0.69, -2.7, 1.31).cut(
        "Activ", -3.4, 0.45, -3.0, 1.55
    ).cut("Cont", -3.3, 0.8, -3.1, 1.2)
    yield "guarded_tie_gap", GUARDED, None, guarded(Case("guarded_tie_gap")).cut("Activ", -3.4, 0.25, -3.0, 0.75)


def main():
    folder = folder_from_argv()
    for name, kind, model, case in cases():
        case.write(folder)
        if model is None:
            (folder / f"{name}.toml").write_text(kind.format(name=name))
        else:
            pins = PINS.get(kind, ("d", "g", "s", "b"))
            ports = "[" + ", ".join(f'"{pin}"' for pin in pins) + "]"
            nets = "{ " + ", ".join(f'{pin} = "{pin}"' for pin in pins) + " }"
            (folder / f"{name}.toml").write_text(PLACE.format(name=name, kind=kind, device=model, ports=ports, nets=nets))
    (folder / "garbled.gds").write_text("this is not a GDS file\n")


if __name__ == "__main__":
    main()
