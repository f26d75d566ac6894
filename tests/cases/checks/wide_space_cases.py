"""Writes the cases of the wide-line spacing check (checks/wide_space.py) into a folder, one CASE.gds each.

Run by checks/tests/test_wide_space.py; python tests/cases/checks/wide_space_cases.py OUTPUT_FOLDER.
Lengths in um. Each case is a wide line along x from 0 to its run, and a narrow neighbour of the same length
above it at the given space. Every case but no_metal1 also has a small Metal1 pad far away, so that the
check finds Metal1.
"""

from draw import Case, folder_from_argv


def pair(name, layer, width, space, run, neighbour=0.2):
    case = Case(name)
    case.box(layer, 0, 0, run, width).box(layer, 0, width + space, run, width + space + neighbour)
    if layer != "Metal1":
        case.box("Metal1", -100, -100, -99, -99)
    return case


def cases():
    yield pair("m1_space_0p215", "Metal1", 0.31, 0.215, 5)
    yield pair("m1_space_0p225", "Metal1", 0.31, 0.225, 5)
    yield pair("m1_width_0p30", "Metal1", 0.30, 0.215, 5)
    yield pair("m1_run_1p000", "Metal1", 0.31, 0.215, 1.0)
    yield pair("m1_run_1p005", "Metal1", 0.31, 0.215, 1.005)
    yield pair("m2_space_0p235", "Metal2", 0.40, 0.235, 5)
    yield pair("m2_space_0p245", "Metal2", 0.40, 0.245, 5)
    yield pair("m2_width_0p39", "Metal2", 0.39, 0.235, 5)
    yield pair("m5_space_0p235", "Metal5", 0.40, 0.235, 5)
    yield pair("m1_wide10_0p59", "Metal1", 10.01, 0.59, 10.01, neighbour=1)
    yield pair("m1_wide10_0p61", "Metal1", 10.01, 0.61, 10.01, neighbour=1)
    yield pair("m1_width10_0p59", "Metal1", 10.0, 0.59, 10.01, neighbour=1)
    yield pair("m3_wide10_0p59", "Metal3", 10.01, 0.59, 10.01, neighbour=1)
    yield pair("m5_wide10_0p59", "Metal5", 10.01, 0.59, 10.01, neighbour=1)
    yield pair("m5_wide10_0p61", "Metal5", 10.01, 0.61, 10.01, neighbour=1)
    # TopMetal1 has no wide-line rule: two wide lines 0.5 um apart over 20 um are not looked at
    yield pair("tm1_space_0p5", "TopMetal1", 10.01, 0.5, 20, neighbour=2)
    yield pair("tm2_space_4p99", "TopMetal2", 5.01, 4.99, 50.01, neighbour=2)
    yield pair("tm2_space_5p01", "TopMetal2", 5.01, 5.01, 50.01, neighbour=2)
    yield pair("tm2_run_50", "TopMetal2", 5.01, 4.99, 50.0, neighbour=2)
    # a U of one polygon: two 0.31 um arms 0.2 um apart over 2 um
    u = Case("m1_notch")
    u.box("Metal1", 0, 0, 0.82, 0.31).box("Metal1", 0, 0, 0.31, 2.31).box("Metal1", 0.51, 0, 0.82, 2.31)
    yield u
    # two spaces below the limit beside one wide line, 0.20 um below it and 0.21 um above it, then swapped
    for name, below, above in (("m1_two_low_first", 0.20, 0.21), ("m1_two_high_first", 0.21, 0.20)):
        case = Case(name)
        case.box("Metal1", 0, 0, 5, 0.31)
        case.box("Metal1", 0, -below - 0.2, 5, -below)
        case.box("Metal1", 0, 0.31 + above, 5, 0.51 + above)
        yield case
    yield Case("no_metal1").box("Metal2", 0, 0, 1, 1)


def main():
    folder = folder_from_argv()
    for case in cases():
        case.write(folder)
    (folder / "garbled.gds").write_text("GDS? no\n")


if __name__ == "__main__":
    main()
