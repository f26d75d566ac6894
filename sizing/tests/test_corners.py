import pytest

from sizing import corners

LIMITS = corners.LIMITS.read_text()


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_every_locked_corner_is_crossed_with_both_temperatures_and_supplies():
    crossings = corners.crossings()
    assert len(crossings) == 7 * 2 * 2
    assert len({crossing.name for crossing in crossings}) == len(crossings)
    fast = [c for c in crossings if c.corner == "ss_fastpassives"]
    assert {(c.process, c.res, c.cap) for c in fast} == {("ss", "bcs", "bcs")}
    assert {(c.temp, c.vdd) for c in fast} == {(0, 0.585), (0, 0.715), (85, 0.585), (85, 0.715)}
    slow = corners.crossings()[[c.name for c in crossings].index("ff_slowpassives_0_585")]
    assert (slow.process, slow.res, slow.label) == ("ff", "wcs", "ff_slowpassives, 0 C, 0.585 V")


def test_the_supply_row_is_crossed_at_its_own_supply():
    crossings = corners.supply_crossings()
    assert len(crossings) == 14 and {c.vdd for c in crossings} == {0.65}


def test_the_nominal_point_is_the_typical_corner_at_its_own_values():
    nominal = corners.nominal()
    assert (nominal.name, nominal.temp, nominal.vdd, nominal.res) == ("tt_27_650", 27, 0.65, "typ")


@pytest.mark.parametrize("old, new", [
    ('res = "wcs"', 'res = "worst"'),
    ('process = "sf"', 'process = "nokit"'),
    ('name = "ff_slowpassives"', 'name = "ff"'),
    ('vdd = 0.585\ntemp = 85\nres = "wcs"', 'temp = 85\nres = "wcs"'),
    ('at = {temp = [0, 85], vdd = [0.585, 0.715]}\n\n[[spec]]\nname = "s11"', 'at = {temp = [0, 85], vdd = [0.585]}\n\n[[spec]]\nname = "s11"'),
    ('name = "s11"', 'name = "s21"'),
    ('[[corner]]', '[[corner]'),
])
def test_a_garbled_limits_file_fails(tmp_path, old, new):
    assert old in LIMITS
    with pytest.raises(ValueError):
        corners.crossings(write(tmp_path, LIMITS.replace(old, new, 1)))


def test_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(ValueError):
        corners.crossings(tmp_path / "nokit.toml")
    with pytest.raises(ValueError):
        corners.supply_crossings(tmp_path / "nokit.toml")
