from pathlib import Path

import numpy as np

from . import mos, spice, vth

FINGER_WIDTH = 2.0
LENGTH = 0.13
FINGERS = 2


def deck(process, temp):
    lines = [f"threshold against bulk voltage, {process} {temp:g} C", spice.header(process, temp)]
    lines += mos.fingers_of("m", "sg13_lv_nmos", {"d": "d", "g": "g", "s": "0", "b": "b"}, FINGER_WIDTH, LENGTH, FINGERS)
    lines += [f"vd d 0 {vth.VDS:g}", "vg g 0 0", "vb b 0 0", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, vbs in enumerate(vth.VBS):
        lines += [
            f"alter vb dc = {vbs:g}",
            f"dc vg 0 {vth.SWEEP_STOP:g} {vth.SWEEP_STEP:g}",
            "let id = -i(vd)",
            f"wrdata sweep_{index:02d}.txt id",
        ]
    lines += [
        f"alter vg dc = {vth.KIT_POINT_VGS:g}",
        "alter vb dc = 0",
        "op",
        "let vth_kit_zero = @n.xm_f1.nsg13_lv_nmos[vth]",
        "print vth_kit_zero",
        f"alter vb dc = {vth.KIT_POINT_VBS:g}",
        "op",
        "let vth_kit = @n.xm_f1.nsg13_lv_nmos[vth]",
        "print vth_kit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


OUTPUTS = tuple(f"sweep_{index:02d}.txt" for index in range(len(vth.VBS)))


def job(folder, process, temp):
    return (folder, deck(process, temp), OUTPUTS)


def curve(folder, process, temp):
    """Runs the deck and reads its curve."""
    return read(folder, spice.run(*job(folder, process, temp)))


def read(folder, text):
    """Extracted thresholds, the fit of equation (1) and the kit's own threshold at one point."""
    folder = Path(folder)
    thresholds = []
    for name in OUTPUTS:
        _, data = spice.table(folder / name, 2)
        thresholds.append(vth.threshold_elr(data[:, 0], data[:, 1], vth.VDS, vth.SWEEP_STEP, vth.SWEEP_COUNT))
    vbs = np.array(vth.VBS)
    thresholds = np.array(thresholds)
    fit = vth.fit_body_effect(-vbs, thresholds)
    kit = spice.printed(text, ["vth_kit_zero", "vth_kit"])
    fitted = float(vth.body_effect(-vth.KIT_POINT_VBS, fit["vth0"], fit["gamma"], fit["phi2"]))
    return {
        "vbs": vbs,
        "vth": thresholds,
        "fit": fit,
        "vth_fit": fitted,
        "shift_fit": fit["vth0"] - fitted,
        "vth_kit": kit["vth_kit"],
        "shift_kit": kit["vth_kit_zero"] - kit["vth_kit"],
    }
