import pytest

from sizing import schematic, sizes

DESIGN = schematic.Design(current=1.0e-3, ls1=3.34e-9, ld1=3.798e-9, lg2=2.5e-9, ld2=4.482e-9, rd2=28.7, rc1=12.7,
                          cin=5e-12, cc=1.878e-12, cout=1.578e-12, crd=0.725e-12, cc_bottom="out")


def write(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_the_committed_sizes_read_back_as_they_are_written():
    design = sizes.read()
    assert sizes.text(design) == sizes.PATH.read_text()
    assert sizes.rounded(design) == design


def test_a_design_round_trips_at_the_written_precision(tmp_path):
    design = sizes.read(write(tmp_path, sizes.text(DESIGN.replace(ls1=3.3404e-9))))
    assert design.ls1 == pytest.approx(3.340e-9, abs=1e-15)
    assert (design.cin_bottom, design.cc_bottom, design.cout_bottom) == ("in", "out", "out")
    assert sizes.rounded(DESIGN) == sizes.read(write(tmp_path, sizes.text(DESIGN)))


@pytest.mark.parametrize("old, new", [
    ("fingers = 100\n\n[m2]", "fingers = 100.5\n\n[m2]"),
    ("cc_bottom = \"g2a\"", "cc_bottom = \"vss\""),
    ("rd2_in_dc_path = true", "rd2_in_dc_path = 1"),
    ("ls1_nh = 3.340", "ls1_nh = \"3.34\""),
    ("ls1_nh = 3.340", "ls1_nh = nan"),
    ("ls1_nh = 3.340\n", ""),
    ("[stack]", "[stack]\nspare = 1"),
    ("replica_ratio = 100", "replica_ratio = 50"),
    ("[bias]", "[nokit]"),
    ("[m1]", "[m1"),
])
def test_a_garbled_or_inconsistent_file_fails(tmp_path, old, new):
    text = sizes.text(DESIGN)
    assert old in text
    with pytest.raises(ValueError):
        sizes.read(write(tmp_path, text.replace(old, new, 1)))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        sizes.read(tmp_path / "nokit.toml")
