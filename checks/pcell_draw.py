"""Draws the PCell peer of one primitive device with the kit's SG13_dev library, for checks/pcell_peer.py.

Run inside KLayout, whose PCell library this needs:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r checks/pcell_draw.py \
        -rd out=PEER.gds -rd device=nmos -rd w=16u -rd l=0.13u -rd ng=8 -rd isolated=0
    ... -rd out=PEER.gds -rd device=rhigh -rd w=1u -rd l=3.275u
    ... -rd out=PEER.gds -rd device=rfcmim -rd w=18.205u -rd l=18.205u -rd wfeed=2u

The device is the kit's nmos or pmos PCell with total width w, length l and ng fingers. A ptap1 PCell labelled
`sub` sits 3 um beside it, so the substrate net carries a name in the extraction. With isolated=1 the device
sits inside the kit's isolbox PCell, 3 um of well all round, with a ptap1 labelled `b` inside the box for the
isolated p-well. Labels go on Metal1's text purpose (8/25), as weave writes its own. An rppd or rhigh peer is
the PCell alone with b = 0, and an rfcmim peer the PCell alone with its feed width wfeed. The result is
flattened into one top cell named peer.
"""

import sys

import pya

LIBRARY = "SG13_dev"
TEXT = (8, 25)


def fail(message):
    print(f"pcell_draw: {message}", file=sys.stderr)
    sys.exit(1)


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None:
        fail(f"library {LIBRARY} has no PCell {name}")
    return cell


def place(top, cell, x, y):
    """Places cell with the lower left corner of its box at (x, y) um."""
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, y - box.bottom)))
    return pya.DBox(x, y, x + box.width(), y + box.height())


def tap(layout, top, label, x, y):
    cell = pcell(layout, "ptap1", {"w": "0.78u", "l": "0.78u"})
    box = place(top, cell, x, y)
    top.shapes(layout.layer(*TEXT)).insert(pya.DText(label, box.center().x, box.center().y))
    return box


def passive(layout, top, name):
    """The rppd, rhigh or rfcmim PCell alone."""
    keys = ("w", "l", "wfeed") if name == "rfcmim" else ("w", "l")
    try:
        parameters = {key: globals()[key] for key in keys}
    except KeyError as error:
        fail(f"missing -rd {error.args[0]}")
    if name != "rfcmim":
        parameters["b"] = "0"
    place(top, pcell(layout, name, parameters), 0.0, 0.0)


def main():
    try:
        out, name = (globals()[key] for key in ("out", "device"))
    except KeyError as error:
        fail(f"missing -rd {error.args[0]}")
    if name not in ("nmos", "pmos", "rppd", "rhigh", "rfcmim"):
        fail(f"no peer for PCell {name!r}")
    if pya.Library.library_by_name(LIBRARY) is None:
        fail(f"no library {LIBRARY}: set KLAYOUT_PATH to the kit's klayout folder")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("peer")
    if name in ("rppd", "rhigh", "rfcmim"):
        passive(layout, top, name)
        top.flatten(True)
        layout.write(out)
        return
    try:
        w, l, ng, isolated = (globals()[key] for key in ("w", "l", "ng", "isolated"))
    except KeyError as error:
        fail(f"missing -rd {error.args[0]}")
    device = pcell(layout, name, {"w": w, "l": l, "ng": ng})
    box = device.dbbox()
    margin = 3.0
    if isolated == "1":
        if name != "nmos":
            fail("only an nmos has an isolbox peer")
        place(top, device, 0.0, 0.0)
        inner_tap = tap(layout, top, "b", box.width() + 1.0, 0.0)
        inside = box.width() + 1.0 + inner_tap.width()
        height = max(box.height(), inner_tap.height())
        # the isolbox PCell's l runs along x and its w along y
        well = pcell(layout, "isolbox", {"l": f"{inside + 2 * margin:.3f}u", "w": f"{height + 2 * margin:.3f}u"})
        wbox = place(top, well, -margin, -margin)
        tap(layout, top, "sub", wbox.right + margin, 0.0)
    elif isolated == "0":
        place(top, device, 0.0, 0.0)
        tap(layout, top, "sub", box.width() + margin, 0.0)
    else:
        fail(f"isolated must be 0 or 1, not {isolated!r}")
    top.flatten(True)
    layout.write(out)


main()
